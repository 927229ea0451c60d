# Boost stopping on different codes from either side

## Failure

`signoff sim -j 1 signoff/mesorx.toml logic --corner tt` at commit 14148e6 failed the case boost_above with "boost 10 50 us after wake, not the fresh 9". The cases ran at 0.0 ps, the centre of the phases with the highest dLev, since every phase of the sweep was clean. The other nine cases passed. An earlier run of the same logic with the cases at 572.9 ps, half a unit interval from the phase of the lowest dLev, passed boost_above and failed negative_tap with 1 error in 20,000 bits.

## Cause

The adaptation sums of the case, written by the closed-loop testbench with `+sum_file`, show that with the code table chosen on the extracted CTLE stages one boost code moves the boost sum of a training window by only about 160. Boost at 9 gave +30 to +183 and boost at 10 gave −104 to +24, with a spread of about 35 between windows, against EQUALISER_THRESHOLD_TRAIN of 128. The threshold is therefore not under half of one code's effect, both codes lie inside the dead band, and boost stops at 9 coming up from code 8 in training and at 10 coming down from the written 10 or 11 after wake. Holding still needs the threshold some three spreads above the offset of the sum at the nearest code, while stopping on the same code from either side needs it under half of one code's effect. With one code worth about 4.6 spreads in one training window, the two can't both hold.

## Attempts

1. EQUALISER_THRESHOLD_TRAIN 64 and EQUALISER_THRESHOLD_TRACK 256 (scratch copy of commit 14148e6, case rerun alone with its seed at 0.0 ps). Boost still missed. The fresh training moved from 9 to 10 after the case read its fresh codes, and after wake a window at −65 stepped boost from 10 to 9 and the next window stepped it back, so boost dithered on noise.
2. Boost summing four windows against twice the equaliser threshold, with its sum started again after a discarded or silent window and while it waits for the tap, and SETTLE_UPDATES 8 so that training ends after a boost decision without a step (same scratch set-up). The fresh training ended at 10. After wake boost went from 11 to 10 and then to 9 on a four-window sum of −271 against −256, since the sum at 10 sat about −220 with a spread of about 70, and the case missed with 9 against the fresh 10.
3. The logic as it stands, one window, EQUALISER_THRESHOLD_TRAIN 128, with the step back taken only on a sum larger than the one that took the loop away. This is the failure above.

## Status

Not mended. logic_failures is on the pending list with this case. A boost loop that sums about eight training windows would give one code about twelve spreads, enough for both conditions, but its decisions would come every 20 µs, which leaves two in the 50 µs after wake. Neither attempt is in the logic.
