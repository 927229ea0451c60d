# Model eye of the lane bench

The lane bench first ran the model on its bits after 8 unit intervals of electrical idle, as the agreement check does. On the codes trained at tt, 27 °C and 1.8 V (boost 15, tap −26, dLev 37 and 37) the model's summer eye over the compared bits was closed by 338 mV, and its decisions agreed with the bits sent no better than chance at any delay. The model draws a random decision for each sampling instant during its turn-on time after time zero, and the tap carries those decisions into the summer outputs. The characterised turn-on time at that point is 95.8 ns, about 153 unit intervals, so the whole window of the lane's 160 bits fell inside it. The agreement check had not shown this because it runs with the tap off.

The bench now puts whole clock periods of electrical idle ahead of the model's bits, enough to cover the characterised turn-on time and 20 ns more, so that the halves keep their bits. On the same codes and phase the model's eye then opened to 238.6 mV.
