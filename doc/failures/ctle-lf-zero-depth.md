# Depth of the CTLE's low-frequency shelf

The boost loop nulls h2 at the summer output, and with the high-frequency boost alone h2 stayed positive at every code while h1 went far negative (see the note on the boost and tap held at their rails). The long tail of the channel needs equalising below the 800 MHz peak. Stage 1 now has a MIM capacitor of about 1 pF across its switched RS bank, between the two 1 kohm floor halves. Above a few hundred megahertz the capacitor shorts the bank, so the bank no longer moves the 800 MHz gain. Below about 100 MHz the bank adds to the degeneration. RS therefore sets the depth of a shelf whose zero lies near 1/(2 pi RS C), and CS, RD and the peaking stage keep the high-frequency boost.

Each attempt below was run with `signoff sim signoff/mesorx.toml ctle_ac` on a scratch code table, with the cursors taken from the sweeps by `python3 -m mesorx.cursors` at the pulse peak (schematic).

| Attempt | RS bank | Table | Result |
|---|---|---|---|
| 1 | 0.1, 0.2, 0.4 and 0.8 kohm, as before | RS from 0 to 15 at CS 2, RD 0, peak 2 | tt, 27 C: the shelf was 2.9 dB deep, h2 fell from 11.7 to 2.2 mV and never crossed zero |
| 2 | 0.2, 0.4, 0.8 and 1.6 kohm | as attempt 1 | h2 crossed zero at RS 7 to 11 at tt and ss, but at ff 125 C only at RS 15, ending at −0.3 mV, and the highest boost at ff was 10.6 dB against the specification's 11 dB |
| 3 | 0.3, 0.6, 1.2 and 2.4 kohm | the high-frequency banks from code 0 to 6, then RS from 1 to 15 at CS 2, RD 0, peak 2 | h2 falls through zero once at every corner and at −40 and 125 C, between codes 9 and 12, with h1 there from −0.6 to 14 mV and steps of h1 under 1.8 mV |

Attempt 3 is the design. A grid of the high-frequency settings against RS at tt, ss and ff at −40 and 125 C showed that at ss, −40 C, h1 moves by 11 to 15 mV for one step of CS or RD but by under 3 mV for each RS step once RS is above 0.6 kohm, while h2 moves mostly with RS. The table therefore reaches its high-frequency setting first and then steps RS alone, so every corner's crossing lies among the RS steps. RD stays at 0, because RD 1 moved h1 at ss by 15 mV for no change of h2.

The deeper shelf lowers the CTLE's DC gain at the top codes to about −13.8 dB, against −7 dB at code 0, while the 800 MHz gain stays. The split tails carry no direct current through the bank, so the operating point is unchanged.

`python3 -m mesorx.crossed ctle_ac` ran the same bench at the four crossed corners, outside CI. The four boost rows held at each, and h2 fell through zero once, between codes 9 and 12, with h1 there from −0.6 to 13.6 mV and steps of h1 under 1.4 mV. The smallest h2 at the table's ends was 0.93 mV, at ff, 125 C, 1.71 V with low R and C, where the highest boost was 11.9 dB.
