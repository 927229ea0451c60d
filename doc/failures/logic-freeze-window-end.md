# Adaptation window that ends on a stopped partner

rx_adapt first discarded a window only once 64 bits in a row had been constant or alternating. A partner that stops within the last 64 bits of a window leaves those bits in a window that is still applied. In `tests/rtl/rx_adapt_test.sv` the error bits were forced high at the moment the bits turned alternating, and the window in progress stepped dLev by one before the next window was discarded.

A window is now also discarded when its last 16-bit word is constant or alternating, which PRBS7 and PRBS31 almost never give. The test now checks that a window that turns alternating halfway steps no code, and that the following window is not biased by its sums.
