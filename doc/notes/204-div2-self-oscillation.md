# div2 free-ran at low clock amplitude

Seen: in the input sensitivity search at ss and 5.45 GHz, 0.125 V peak at the taps still divided in div2_iq, but the feedback clock came out at fin/16. div2 alone at ss and 2.7 GHz needed 0.25 V peak a side and free-ran near 5 GHz below that.

Cause: div2's outputs carried only about 40 fF, so its free-running frequency was four times its 1.25 GHz output. A small clock left long stretches near balance in which the latches oscillated on their own.

Fix: a MOS load (nfet_01v8 8 by 2.5) on each latch output brings the free-running frequency to about 1.4 GHz at ss and 1.9 GHz at ff. div2 alone now divides from 0.07 V peak at ss and 2.725 GHz and from 0.15 V peak at ff and 2.275 GHz, against about 0.26 V peak from div2_iq. Runs: div2 dev deck alone at ss and ff (schematic), then the chain sensitivity search at ss.
