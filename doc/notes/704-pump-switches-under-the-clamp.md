# Pump switches under the clamp

During BIAS and SEARCH the clamp holds vctrl at the window centre while the pump stays biased. The pump's switches kept following the phase detector there, and with the feedback off frequency the detector's average output is close to half the pump current in one direction. Against the clamp's 1.36 kOhm (tt) that moved vctrl by 0.3 to 0.6 V, so the band search counted each band at the wrong control voltage and the loop locked near the window bottom (notes, band search under the clamp). A scratch run of pfd, cp and filter at tt with the clamp on and the feedback 5% slow showed vctrl between 0.851 and 1.165 V.

The cell now steers both sources into the idle branch while `clamp` is high. A series switch after each output switch (M39, pfet 80/0.15, and M42, nfet 32/0.15) opens with the clamp, and a parallel switch (M40, M41) connects each source to the idle node, where the replica amplifier takes their difference. The mirrors stay biased, so the clamp's release remains the only event at ACQUIRE. The same scratch run then held vctrl between 0.8435 and 0.8467 V.

The series switches cost headroom and timing. With them alone the static phase offset at tt moved from +2.6 to +13.7 ps, because the source's drain node then swings by the series drop each time it steers between the branches. A matching always-on device in the idle branch (M43, M44) restores the balance, and the offset came back to -2.8 ps. At 40/16 the up current fell off at the window top at ff and 125 C (8.4% mismatch), so the series devices are four times the switches. The cell's runs are in the pump and lock detector runs record (pump run 16, lockdet run 9, tt at -40, 27 and 125 C).

| Figure (tt) | -40 C | 27 C | 125 C |
|---|---|---|---|
| mismatch, % | 3.71 | 3.96 | 5.15 |
| idle offset, mV | 38.8 | 43.6 | 59.7 |
| clamp from cold, us | 0.626 | 0.617 | 0.630 |
| static offset, ps | -7.85 | -2.76 | -0.51 |

At ss and ff every row of the two benches still holds at -40, 27 and 125 C, with the worst mismatch 6.90% (ff, 125 C) and the static offset between -5.3 and +0.6 ps (pump run 17, lockdet run 11).

The behavioural pump (`chargepump`) drives no current into out while `clamp` is high, so the fitted model searches at the clamp level too. At tt its cold starts now lock in bands 6, 8 and 4 at 0.906 to 0.918 V, near the window centre, where they locked at 0.361 to 0.378 V before (model runs record, runs 6 and 11; run 11 is a scratch fit with the VCO table read from an earlier run's files).
