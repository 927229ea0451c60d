# wake_codes compared two instants of dithering loops

## Failure

The whole `.ci/run` on a clean clone at commit c47220d failed the row wake_codes at ss with 2 steps against at most 1. The odd dLev was at 32 at the instant 50 µs after wake, and at 30 where the fresh training entered TRACK. The even dLev, the boost and the tap were within a step. tt and ff gave 1 step. The run before, at 12bb935, gave 1 step at every corner. Between the two, the characterisation's DAC search moved to a deck without clk_buf's dividers, and its thresholds near code +32 moved by up to 2 mV.

## Cause

Every loop of rx_adapt is a sign-sign loop with a step of one code. Once settled, it moves a step up or down at each update, so its code wanders over two or three codes about the one it settles on. In the ss wake trace the odd dLev held 31 from 30 µs after wake, stepped to 32 at 49.1 µs and back to 31 at 53.1 µs, and in the fresh training's last 40 µs it moved between 30 and 31. Its mean over the four updates before each instant was 31.08 after wake and 30.75 in the fresh training. Two single instants can therefore lie two steps apart when both loops dither about the same code, and which corner shows it depends on where each run happens to be in its dither. The move of the DAC curve changed the ss run's noise and timing enough to show it. The design did not fail.

## Fix

wake_code_steps now compares each code's mean over the 10.24 µs up to 50 µs after wake with its mean over the fresh training's last 10.24 µs before TRACK. Each window holds four updates of every loop at the training rate, and a loop that settled elsewhere than the fresh training would still show its distance in full. The bench keeps printing the codes at both instants and their distance, as wake_code_snapshot_steps. On the traces of the failing run the means gave 0.17 steps at tt (the tap), 0.58 at ss (the tap) and 0.00 at ff. `mesorx.wake.code_centres` has tests with known answers.
