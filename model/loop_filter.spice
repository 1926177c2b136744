* Ideal second-order loop filter with the planned values, for the behavioural loop
.subckt loop_filter_behav vctrl vss r=10k c1=24p c2=1.6p
r1 vctrl zero {r}
c1 zero vss {c1}
c2 vctrl vss {c2}
.ends loop_filter_behav
