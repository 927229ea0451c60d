# Adaptation window that ends on a stopped partner

rx_adapt first discarded a window only once 64 bits in a row had been constant or alternating. A partner that stops within the last 64 bits of a window leaves those bits in a window that is still applied. This was found while tracing a failure of `tests/rtl/rx_adapt_test.sv`, which in the end came from the test reading its reference codes one update too early, but the straddling window is real and can hold up to 63 bits from a stopped partner.

A window is now also discarded when its last 16-bit word is constant or alternating, which PRBS7 and PRBS31 almost never give. The test now checks that a window that turns alternating halfway steps no code, and that the window after it is not biased by its sums. A version of rx_adapt that keeps the sums of a discarded window fails that check.
