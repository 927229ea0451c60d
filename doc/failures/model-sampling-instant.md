# Model slicers deciding at their clock edge

## Failure

The lane bench's transistor error slicers marked above dLev a share of the sent ones far from the one half that dLev's equilibrium on the model should give, 0.881 at tt, 0.657 at ss and 0.627 at ff in the runs of the design failure note on the error bits of ones near the error slicers' threshold. `signoff sim signoff/mesorx.toml lane` on the main branch at commit 9dc7d0a, whose CTLE code table had changed since, gave 0.343 at tt, 0.582 at ss and 0.209 at ff (schematic). Every lane row was met in those three runs.

## Cause

The transistor StrongARM slicers decide 17.5 to 62.0 ps after their clock's crossing of half the supply (slicer manual, Effective sampling instant). The model decided each summer output at the crossing itself, the bench clock edge plus the characterised clock delay. The summer output still moves over that time. The median of the model's own summer output over the ones of the lane's PRBS7 bits moved by up to 4.6 mV from the crossing to the instant in the runs below, by 0.3 mV at tt before and by −4.6 and −2.1 mV in the two halves at ss before, against 4.8 mV a dLev code at code 24 at tt. The logic therefore trained dLev, the tap and boost against a summer value that the transistors do not decide on.

The model's own error bits on the lane's bits, codes and phase show it. They were taken from the model eye step of each run, at the transistors' latency, by a script on the run folders outside CI for the runs at 9dc7d0a. At tt 17 of the 132 error bits compared differed between the model and the transistors, at ss 12 and at ff 5, all of them ones. The ff run was made a second time for its folder and gave the same figures.

The share of ones above dLev does not settle near one half even on the model. In each run's last training dLev stepped between two neighbouring codes through TRACK (23 and 24 at tt, 28 and 29 at ss), with the tap following it, and the lane takes the code that the training ends on. On the model at tt, at the trained phase, boost and tap, code 23 put 0.631 of the PRBS7 ones of the lane's window above its threshold and code 24 put 0.169, and over 20,000 PRBS31 bits 0.61 and 0.23. The one level spreads over less than two codes, so one code either side of the equilibrium moves the share by 0.4 or more.

## Fix

The characterisation gives the model the slicers' effective sampling instant at the point, as the record `sampling_instant` of the parameter file (format 2). It is 0.516 times the measured slicer delay less 46.0 ps, the line of the slicer manual, held once in `mesorx/characterise.py`. The model's data and error slicers decide that long after each clock edge. The tap term still changes the slicer delay after the clock edge, as the latch output does. The lane's phase correction takes the change of the instant as it takes the change of the clock delay, and the lane reads the transistors' summer eye about the same instants as the model's and takes its eout check's instant from the same record.

The lane bench now also prints the model's own share of ones above dLev on its bits (`model_eout_ones_above_fraction`) and the error bits that differ between the model and the transistors (`eout_model_differences`). The share of ones above dLev is judged against the model's own, since the dither of dLev between two codes is the logic's and no instant removes it.

## Runs

Each column is one run of `signoff sim signoff/mesorx.toml lane --corner X` on the schematic netlist, at commit 9dc7d0a (before) and on this change (after). The after runs are at commit ce85c83, which added the comparison of the error bits, and the before runs' figures of that comparison come from the script above. The tt after run was also made at the commit before ce85c83, with the same figures in 384 CPU seconds against 487 s. All errors were 0 of 136, every checker locked with no error, and every lane row was met.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Trained boost, tap, dLev even and odd | 11, 6, 24, 24 | 11, 7, 24, 24 | 9, 1, 28, 28 | 9, 2, 28, 28 | 13, 7, 18, 18 | 12, 8, 16, 16 |
| Phase on the model, lane bench clock delay | 0.0, 250.000 ps | 572.9, 822.917 ps | 572.9, 822.917 ps | 494.8, 744.792 ps | 78.1, 328.125 ps | 78.1, 328.125 ps |
| Sampling instant after the clock edge | 38.8 ps | 38.8 ps | 62.0 ps | 62.0 ps | 17.5 ps | 17.5 ps |
| eout_ones_above_fraction | 0.343 | 0.254 | 0.582 | 0.701 | 0.209 | 0.806 |
| The model's own share, same bits | 0.169 | 0.154 | 0.738 | 0.723 | 0.215 | 0.908 |
| Error bits that differ from the model's, of 132 | 17 | 8 | 12 | 7 | 5 | 8 |
| Ones and zeros compared, fewest in a half | 23 and 69, 9 and 34 | 22 and 69, 9 and 34 | 38 and 69, 19 and 34 | 22 and 69, 11 and 34 | 25 and 69, 12 and 34 | 39 and 69, 18 and 34 |
| eout_mismatches | 0 | 0 | 0 | 0 | 0 | 0 |
| Threshold at the trained code, kick even and odd | 103.18 mV, 1.73 and 1.53 mV | 103.18 mV, 1.59 and 1.44 mV | 116.77 mV, 1.13 and 1.55 mV | 116.77 mV, 0.69 and 1.29 mV | 81.09 mV, −0.70 and −0.49 mV | 70.51 mV, −0.53 and −0.30 mV |
| Eye height and width at the summers | 168.99 mV, 0.971 UI | 172.02 mV, 0.966 UI | 228.96 mV, 0.974 UI | 236.29 mV, 0.976 UI | 137.55 mV, 0.954 UI | 124.82 mV, 0.958 UI |
| Model's eye height, model_eye_error_pct | 180.89 mV, 7.04 % | 177.49 mV, 3.18 % | 228.11 mV, 0.37 % | 227.23 mV, 3.83 % | 137.27 mV, 0.20 % | 133.06 mV, 6.61 % |
| Receive energy | 12.66 pJ/bit | 12.64 pJ/bit | 9.89 pJ/bit | 9.91 pJ/bit | 16.69 pJ/bit | 16.74 pJ/bit |
| CPU of the bench | 402 s | 487 s | 351 s | 311 s | 435 s | 504 s |

The model's eye was higher than the transistors' at tt both times and at ff after, and lower at ss. The before runs read the transistors' eye about the clock edges and the after runs about the instants. On the same waveforms of the tt after run the two readings gave 171.53 and 171.97 mV, because the height is taken at the centre of the open range either way.

The error bits that differ between the model and the transistors fell from 17 to 8 at tt and from 12 to 7 at ss, and rose from 5 to 8 at ff. At ff the instant is 17.5 ps, the model's ones moved by under 0.5 mV from the edge to it, and the two runs trained dLev 18 and 16, which leave different ones near the threshold. The share of ones above dLev lay 0.17, 0.16 and 0.01 from the model's own at tt, ss and ff before, and 0.10, 0.02 and 0.10 after. It lies near one half at no corner, for the dither of dLev above.
