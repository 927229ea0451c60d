# Lowest boost on the extracted stages

With both stages taken from their extraction in the lane's configuration, `signoff sim -j 2 signoff/mesorx.toml ctle_ac --corner ss,ff` gave code 0 a boost of 5.08 dB at ss and 125 °C against the 5 dB of boost_low. The schematic gives 4.26 dB there on the same code table, without the estimated wire between the stages.

Code 0 is the lowest setting of every bank, so no choice of the table can lower it. The extraction put 73 fF on each of stage 1's source nodes, 32 fF of it to vss, and 39 fF on each side's follower, RD string and load gate. Runs of ctle_ac's deck cut down to the 800 MHz boost of five codes, at ss and 125 °C and outside CI, on copies of the extracted netlists with some wiring capacitors left out gave code 0 the following boosts.

| Wiring capacitors left out | Code 0 at ss 125 °C |
|---|---|
| none | 5.08 dB |
| source nodes to vss | 4.41 dB |
| source nodes and the CS bank's inner nodes, all | 3.81 dB |
| RD string's inner nodes | 4.69 dB |
| load gates | 4.81 dB |
| follower sources | 4.83 dB |
| stage 2's, all | 5.21 dB |

Most of the source nodes' capacitance to vss lay between the strips of the tails, where the drain strips on sourcep and sourcen run beside source strips on vss in metal 1 and again in metal 2 over their whole length. The input pair's strips coupled each output to the other side's source by 10.5 fF, and the followers' strips coupled each follower source to vdd by 5.3 fF.

The strips of stage 1's tails, XMB, follower sinks, input pair, followers and CS and RD switches now carry their current in metal 1 alone and meet their metal 2 bars through one via at their end. The largest, a tail strip, carries about 124 uA at ss and 125 °C, 0.48 mA per micrometre of width against the 0.93 mA that the layout allows metal 1. The source nodes fell to 60 fF, the follower sources to 13 fF, the outputs from 26 to 22 fF, and stage 1's wiring from 542 to 502 fF. Code 0 at ss and 125 °C fell to 4.74 dB in the same run of the deck, and the whole ctle_ac at ss gives 4.74 dB there on the code table chosen afterwards.
