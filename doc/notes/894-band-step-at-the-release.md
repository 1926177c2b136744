# Band step in the cycle of the clamp's release

The search's last step compares the counts of the target's two neighbours and keeps the nearer.
When it kept the band counted before the last one, the band switched in the same cycle as the
clamp's release, so the release was no longer the only event at ACQUIRE. In the RTL bench's
stand-in loop (band 5 counts 257 and band 6 counts 254, so the last count, of band 6, loses) every
cold start and relock through SEARCH released the clamp in the cycle of the band change.

The chosen band now settles under the clamp for 16 `clk_cfg` cycles (205 ns, the same settling the
search gives each band before its count), and only then is the clamp released. Lock from reset is
205 ns later. Each RTL bench case that searches checks that no release comes within 8 cycles of a
band change.
