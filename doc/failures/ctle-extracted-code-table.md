# Code table on the extracted stages

With both stages taken from their extraction, the code table chosen on the schematic at cb361a4 missed three rows. `signoff sim -j 2 signoff/mesorx.toml ctle_ac --corner ss,ff` and the same run at tt gave these figures.

| Code | Setting (rs, cs, rd, peak) | ss −40 °C, schematic | ss −40 °C, extracted |
|---|---|---|---|
| 3 | 1, 1, 0, 0 | 6.75 dB | 7.51 dB |
| 4 | 1, 0, 1, 1 | 7.41 dB | 10.11 dB |
| 5 | 0, 0, 2, 0 | 8.35 dB | 12.70 dB |
| 6 | 0, 1, 0, 3 | 10.15 dB | 10.58 dB |

Boost fell from code 5 to code 6 at every corner, by 2.12 dB at ss −40 °C (boost_monotonic), rose by 2.59 dB from code 4 to code 5 there (boost_step), and at ss and 125 °C, where h2 now fell through zero at code 6, h1 moved by 2.89 mV between codes 5 and 6 (boost_equilibrium_h1_step).

The two RD codes rose by 2.7 and 4.4 dB where the others rose by 0.4 to 0.8 dB. With rd 1 or rd 2 a 2.9 or 9.9 kohm segment stands between the follower and the load gate, and the extraction puts about 16 fF on the string's two inner nodes and 5.7 fF on the gate against the load's cgg of 10 fF, so the active inductor's gate network peaks harder. In runs of the deck at ss −40 °C on copies of the extracted netlist, code 5 gave 11.25 dB without the inner nodes' wiring, 11.64 dB without the gate's and 9.47 dB without both. The RD codes also shape the pulse otherwise than their neighbours of equal boost, so that h1 differs by 6 mV or more from any setting below code 6 at ss and 125 °C.

The table was chosen again on the extracted stages, after stage 1's strips went to metal 1 alone. A sweep outside the repository ran every one of the 1,024 bank settings at tt −40 and 125 °C, ss 125 °C and ff 125 °C, and 286 and 570 of them at ss and ff −40 °C, among them every setting with rd 0 and those with rd 1 and 2 at rs 0 to 3 and cs 0 and 1, each with its boost and with h1 and h2 at the even summer at the pulse peak and 1/8 UI either side, as mesorx.cursors reads them. A search over those settings kept tables whose boost rises at all six conditions by 0.15 to 1.75 dB a code, with code 0 at most 4.75 dB and code 15 at least 11.4 dB, h2 at least 1.5 mV from zero at both ends and falling through zero once, h1 moving by at most 1.25 mV on the three steps about each crossing, and one RD code at least 4 mV of h2 below the crossing.

The table in `spice/ctle_codes.csv` uses RD at code 5 only (rs 1, cs 0, rd 1, peak 1), and a ramp of rs from 2 to 15 with cs 1 and peak 2 from code 6 to code 12, through the crossing at every corner. Its first form had rs 12, cs 3, peak 1 at code 14, where h1 moved by 2.44 mV from code 13 at ff, 125 °C and 1.71 V (`make crossed BENCH=ctle_ac`), where h2 crosses zero at code 12 at the early phase. A sweep of the same 288 settings there gave code 14 its present setting, rs 15, cs 3, peak 0, and 0.70 mV. `signoff sim -j 2 signoff/mesorx.toml ctle_ac --corner tt` (then ss and ff) at a3f9ab1 met every boost row on the extracted stages, with the smallest step 0.28 dB, the largest 1.40 dB and h1 moving by 0.89 mV at most about the crossing. The schematic alone misses boost_step and boost_monotonic with this table, 2.44 and −0.75 dB at ss and 125 °C on the steps out of and into code 5, because its RD code is 1.6 to 2.3 dB weaker. The rows are judged on the extracted stages.
