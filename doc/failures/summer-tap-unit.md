# Summer tap DAC unit too large

The tap DAC's unit was first a copy of the 2/0.5 µm tail unit, 12.5 µA from the 25 µA diode. The summer_ac bench at tt printed a tap step of 3.5 mV for one LSB and 75 mV at full scale, against the 50 to 60 mV the tap range needs, and the full-scale step was compressed to 21 LSB because the 390 µA full-scale current pulled the tap pair's common source out of the switches' range.

The unit is now a separate 1.14/0.5 µm device, 7.1 µA. The same bench prints 1.95 mV for one LSB and 55.2 mV at full scale at tt, and 52.3 and 50.7 mV at ss and ff.
