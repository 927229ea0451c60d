# Boost stopping on different codes from either side

## Failure

`signoff sim -j 1 signoff/mesorx.toml logic --corner tt` at commit 14148e6 failed the case boost_above with "boost 10 50 us after wake, not the fresh 9". The cases ran at 0.0 ps, the centre of the phases with the highest dLev, since every phase of the sweep was clean. The other nine cases passed. An earlier run of the same logic with the cases at 572.9 ps, half a unit interval from the phase of the lowest dLev, passed boost_above and failed negative_tap with 1 error in 20,000 bits.

## Cause

The adaptation sums of the case, written by the closed-loop testbench with `+sum_file`, show that with the code table chosen on the extracted CTLE stages one boost code moves the boost sum of a training window by only about 160. Boost at 9 gave +30 to +183 and boost at 10 gave −104 to +24, with a spread of about 35 between windows, against EQUALISER_THRESHOLD_TRAIN of 128. The threshold was therefore not under half of one code's effect, both codes lay inside the dead band, and boost stopped at 9 coming up from code 8 in training and at 10 coming down from the written 10 or 11 after wake. Holding still needs the threshold some three spreads above the offset of the sum at the nearest code, while stopping on the same code from either side needs it under half of one code's effect. With one code worth about 4.6 spreads in one training window, a threshold alone can't give both.

## Attempts

Each attempt ran the case alone with its seed, at 0.0 ps, on the logic bench's characterisation.

1. EQUALISER_THRESHOLD_TRAIN 64 and EQUALISER_THRESHOLD_TRACK 256. Boost still missed. The fresh training moved from 9 to 10 after the case read its fresh codes, and after wake a window at −65 stepped boost from 10 to 9 and the next window stepped it back, so boost dithered on noise.
2. Boost summing four windows against twice the equaliser threshold, with its sum started again after a discarded or silent window and while it waits for the tap, and SETTLE_UPDATES 8. The fresh training ended at 10. After wake boost went from 11 to 10 and then to 9 on a four-window sum of −271 against −256, since the sum at 10 sat about −220 with a spread of about 70, and the case missed with 9 against 10.
3. Boost summing two windows against twice the equaliser threshold, and after it forgets stepping on the sign of its sum alone until a sum turns against its last step, so that it visits both codes either side of its optimum and the existing rule for a step back picks the nearer. Boost also waits after it forgets and while the tap ramps, and a boost step while it searches counts as a ramp, so that training ends after boost has found its code. The case passed. The fresh training went from 8 through 9 to 10 and held, and after wake boost went from the written 11 to 10, on to 9, and back to 10 about 41 µs after wake, where it held.

## Fix

The third attempt is in rx_adapt. rx_adapt_test gained a check with the equaliser threshold eight times higher, where the dead band spans more than one code, in which boost settles on 13 from 15 and from 11. The logic of commit 14148e6 fails that check, ending at 14 from 15. The rail check of the same test now runs with the tap loop off, since boost waits while the tap ramps.

In the same change dLev stopped forgetting its last step when boost steps. The sums of the model bench at tt showed that a boost code moves the one level by under a tenth of a dLev code, while each forgotten step let dLev step between 23 and 24 after every boost step.
