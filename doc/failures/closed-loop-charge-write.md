# Charge time written during the register block's reset

The closed-loop testbench first wrote CHARGE_TIME on the first falling edge of clk_core after rst_n rose, to shorten the 80 µs charge of each training. The register block leaves reset through a two-flop synchroniser on clk_core, so that write came one cycle too early and was lost. Every training then charged for the full 80 µs (the sequencer entered CALIBRATE 84.75 µs after reset in a run at tt), which the first training runs took for the normal length, and a case that waited 5 µs for CALIBRATE after a wake from idle at reset release found the sequencer still in CHARGE.

The testbench now waits 200 ns after rst_n rises before its first register write. CALIBRATE follows about 1 µs after reset, and the case passes.
