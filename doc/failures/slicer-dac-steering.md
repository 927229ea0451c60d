# Slicer trim DAC steered away from the precharge devices

To reach full scale the DAC current was kept out of the precharge devices by steering it. In scratch netlists each cascode's drain went to its own steering node, an nmos switch with its gate on clk joined that node to its integrating node, and a dump nmos from vdd held the node during precharge. Both sides had the same switch and dump, so the clock's coupling stayed equal on the two integrating nodes. Thresholds came from a bisection deck with constant inputs at tt, which reads about 6 mV above slicer_dac_step at code 16.

| dump | code 16 | code 32 | code 63 |
|---|---|---|---|
| gate 0.37 V below vdd, always on | 19 mV | 31 mV | 48 mV |
| gate on the inverted clock | 16 mV | 23 mV | 33 mV |
| gate 0.4 V below vdd, supply through a pmos on clk | 32 mV | 53 mV | 86 mV |
| as above, gate 0.7 V below vdd | 85 mV | 126 mV | 182 mV |
| as above, gate 0.9 V below vdd | 161 mV | 203 mV | 246 mV |

The first version also drew 1.5 mA during evaluation at code 63, because once an integrating node fell below its steering node the dump fed it through the switch. In the second, the inverter's delay left the dump on through the whole integration, and the unselected side's dump fed its integrating node.

At tt the integrating nodes fall from vdd to about 0.6 V within 30 to 40 ps, while clk is still rising from 1.0 to 1.6 V. A switch on clk takes the DAC current from the dump only once clk passes the dump's gate voltage, which comes after most of the integration, so the transfer stays compressed. A lower dump gate starts the handover earlier, but the cascode and the units then lose their headroom, and the steering nodes of the selected and unselected sides sit at different levels, so the switches draw different charges from the two integrating nodes and every nonzero code gains an offset of more than 100 mV. The DAC current was left continuous.
