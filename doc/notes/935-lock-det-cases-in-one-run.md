# Lock detector cases in one stepped run

We tried running the eight phase_ok cases and the swing in one transient, with the feedback's offset
stepped from case to case by a raised cosine between two reference edges (design review K3). The first
schedule gave each case five reference periods. That left only three rising reference edges at the
case's offset before its judged cycles, where a case run alone from the operating point has five, so
each case settled for less time than before.

With seven periods a case, every case gets five edges at its own offset and the same judged window
(11.6 ns from the falling edge before the last two rising edges). The run is then 400.8 ns against
nine runs of 42.4 ns, because a case must fill whole periods while a run of its own needs only the
2 ns before its first edge and the 2 ns after its last. At tt, 27 C, 1.89 V the stepped deck took
99.0 s of CPU for 20048 time points, against 75.4 s for the nine runs' 19152 points with both decks
run side by side (lockdet run K3-L3 in `runs/k3-pump-lockdet.md`). The operating points and resets
that the stepped run saves cost about 1.5 s a run (lockdet run 26), which is far less than that.

Every case was right at all six tt conditions, and every static offset, sample margin and reset pulse
came out as before. The renewal figures moved, because only the lock case starts from the operating
point and the changes of phase_ok now include the steps between cases (`phase_ok_margin_ns` 3.0049
against 3.0052 ns at -40 C, 1.71 V, `phase_ok_changes` 5 or 6 against 7 to 9).

Fix: the cases stay in runs of their own, as on main. A stepped run only saves CPU if it shortens
each case's settling, and that would change how the cases are judged.
