# Varactor slices read almost no capacitance at 5 GHz

The first varactor used one cap_var_lvt per slice side with W=40, L=0.5. An AC check of vco_varactor across the taps at 5 GHz (tt, schematic) read 47 fF differential, flat against vctrl from 0.2 to 1.5 V, and the VCO bench showed no tuning in band 0.

The kit model puts a bias-dependent series resistance in each varactor, largest in the middle of its C-V step, plus gate poly resistance that grows with W/L. Its Q at 5 GHz and 0.3 V is 0.4 for W=40, 1.5 for W=5 and about 4 for W=1, all at L=0.5.

Short fingers lose least per unit of tuning: at L=0.18 the loss at mid-step per fF of tuning range is half that at L=0.5. We now use W=1, L=0.18 fingers, 81 to 196 per slice side. Note that the kit symbol applies VM twice (as vm and as m), so VM=9 gives 81 fingers. The same AC deck now reads 470 fF at vctrl 0.35 V and 320 fF at 1.35 V with Q 13 to 22.
