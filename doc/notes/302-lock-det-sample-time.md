# Lock detector sampled inside the in-lock pulse

The first lock detector clocked its samplers through a fixed chain of kit delay cells. With one dlygate4sd3 and one dlygate4sd1 the sample came 0.49 ns after the reference edge at tt, while `up` only falls 0.69 ns after it in lock, so `phase_ok` never rose.
Three dlygate4sd3 cells gave 1.13 ns at tt but only 0.89 ns at ss and 125 C, against a pulse that ends at 0.95 ns there. These cells get faster when hot while the PFD flops get slower, so the chain does not track the pulse.
Each side now holds a replica of the PFD reset loop (a dfrtp with its own NAND and reset delay) and samples six buf_1 stages after the replica pulse ends.
The replica pulse is about 80 ps shorter than the PFD's, because its NAND inputs switch together, which is why the margin chain is that long.
Schematic runs of pfd, cp and lock_det: sample at 0.96, 1.31 and 0.74 ns (tt, ss, ff) against pulse ends of 0.69, 0.96 and 0.52 ns, and every case (fb 1 ns late, 1 and 2 ns early, within 50 ps) reads correctly.
