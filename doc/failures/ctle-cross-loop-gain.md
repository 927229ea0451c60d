# CTLE cross-coupled pairs too strong at ff -40 C

With both peaking pairs at L 0.15 um and peak = 3, an operating point of the CTLE at ff, -40 C, gave a summed transconductance of 0.73 mS a side against a load of 0.96 kohm, a loop gain gm RL of 0.70. The limit for a pair that can never latch is below 0.7 at the fast corner.

The pairs are now L 0.25 um with the same widths. gm RL is 0.59 at ff -40 C, 0.46 at ff 125 C, 0.55 at tt and 0.48 at ss 125 C. The weaker pairs moved the negative capacitance's corner frequency down, and the largest step of the old code table grew to 1.96 dB at ss 125 C (`signoff sim signoff/mesorx.toml ctle_ac --corner ss --at temp=125`), so the table was chosen again from a new sweep of every bank setting.
