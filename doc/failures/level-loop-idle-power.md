# Level loops drew power in pd

`signoff sim signoff/mesorx.toml idle --corner CORNER --at temp=125` gave 0.286, 0.288 and 0.412 mW at tt, ss and ff once the level loops were in, against 0.179, 0.091 and 0.164 mW before. Two parts of the loops drew current with pd asserted. The sense dividers, 52 kohm from outputs that sit at vdd in pd, drew 36 to 41 uA each, 118 uA in all. The tail gates were held only by a diode bleeder, which let them float at 0.24 V, where the 40 and 168 tail units leak at 125 C.

Each loop now has a pd detector, a weak pull-up against a mirror of the ibias diode, whose output is high only when bias_gen's current is cut. It pulls the tail gates to vss and opens a switch at the foot of the sense divider. The same runs give 0.153, 0.109 and 0.164 mW.
