# Tail reference could not reach 160 uA

The first amplitude loop raised the reference sink to 160 uA so that the loop had room above the nominal 100 uA, but the tail stayed at 5.5 mA at tt (scratch transient, band 7). The reference branch's pfet_01v8 needs about 1.2 V of Vsg, and the 0.33 V drop across R1 left the sink's drain at 0.19 V, in triode with the 2 um mirror at 0.35 V overdrive.

The 20 uA mirror input and every mirror from it went to W = 8 um, which lowers the overdrive to about 0.15 V, and R1 went from 5.32 to 3.0 um. The sink's drain now sits at 0.23 V at tt with 8.5 mA of tail available before the loop acts.
