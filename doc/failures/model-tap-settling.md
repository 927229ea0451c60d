# Tap weights of the model's characterisation

The tap weights were first read from a transient of the front that stepped the tap code every 200 ps after the long-run segments, each code's level the mean of its last 50 ps. In a characterisation run at tt, 27 °C and 1.8 V, the positive sign's code 1 read -51.5 mV and its full scale -83.6 mV against +52.9 mV for the negative sign. The reference at code 0 was taken while the CTLE's slowest pole still carried the last long run, so every weight of that sign was off by about 45 mV.

With the tap codes moved before the long runs, the weights were still not monotonic (code 24 below code 23, code 12 below code 11). After a step of the most significant bit the summer output was still moving 200 ps later, from -15.4 mV to -36.6 mV and rising, because the tap DAC's current sources and its sum node settle much more slowly than the summer's load.

The weights now come from a DC sweep of the tap code, each operating point starting from the last, with the data slicers' latches held at one by node sets taken from an operating point where .ic held them. The same run gave a step of 1.96 mV at code 1 falling to 1.65 mV at code 31, a full scale of ±55.49 mV for both signs, and no step out of order.
