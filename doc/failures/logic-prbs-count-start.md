# Start of the PRBS counters

The checker first started its counters on the word after the flag that records the first lock had been set, which is two words after lock. `tests/rtl/rx_prbs_check_test.sv` expected the bits of every word after lock and read 912 bits where 928 were sent after lock. The counters now run from the word after lock.
