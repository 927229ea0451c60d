# Lock for one cycle at wake from the checker's old state

The checker runs only in the states that carry data, so through idle and WAKE it holds the lock of the last word before idle. Its restart comes one clk_core cycle after the sequencer enters WAKE_LEVEL, while adapt_run is already high in that cycle, so lock was high for one cycle before the checker had judged a single word after wake. The wake case of the model bench, run by hand at tt with the parameters of 27 °C and 1.8 V for both points, waited for lock after wake and took that cycle, 390 ns after the idle pin fell. Lock then fell for 70 ns while the checker refilled, and the bench counted the fall as an error after lock.

lock is now masked while the checker restarts. The same run then gave lock 470 ns after wake and held it for the whole count of 10^6 bits. The RTL tests of `make logic-tests` pass unchanged.
