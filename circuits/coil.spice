* Tapped 2.0 nH coil, coupled pi model
* AC check, ctap grounded: 2.03 nH and Q 11.0 at 5 GHz end to end for q=11 (10.0 and 12.0 for q=10 and 12)
.subckt coil end_p tap_p ctap tap_n end_n vss q=11

* four equal segments, 0.25 nH each, R sets Q = q at 5 GHz
l1 end_p a1 0.25n
r1 a1 tap_p {15.49/q}
l2 tap_p a2 0.25n
r2 a2 ctap {15.49/q}
l3 ctap a3 0.25n
r3 a3 tap_n {15.49/q}
l4 tap_n a4 0.25n
r4 a4 end_n {15.49/q}

* couplings symmetric about the centre tap, so the taps swing half the ends
k12 l1 l2 0.5
k34 l3 l4 0.5
k13 l1 l3 0.25
k24 l2 l4 0.25
k14 l1 l4 0.25
k23 l2 l3 0.25

* oxide capacitance to substrate
c_end_p end_p vss 10f
c_tap_p tap_p vss 15f
c_ctap ctap vss 15f
c_tap_n tap_n vss 15f
c_end_n end_n vss 10f
.ends coil
