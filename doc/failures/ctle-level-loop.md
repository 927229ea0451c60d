# Output level loop of stage 2 and the summer: mirror, amplifier headroom and pd

The level loop took four attempts before it held the output at every corner and kept every one of its own devices 100 mV above Vdsat. Each was run with the levels bench on the whole path.

The first error amplifier had a 2/2 um `pfet_01v8` mirror load. At L of 0.35 um and more this device has a threshold near 1.0 V, and at ff 125 C with 1.71 V (a scratch run of the levels deck at that crossed point) its diode fell to 0.17 V. The amplifier's input pair went into triode, the loop stopped, and the stage 2 output sat at 1.61 V with its tails off. The mirror became 20/0.5 um.

The amplifier's inputs sit at the Vgs of the ibias diode, about 0.75 V, so its pair's sources are near 0.2 V. With 20 um lvt input devices the 12.5 uA tails, which share the ibias diode's overdrive, kept only 25 mV of Vds above Vdsat in the summer at ss 125 C. Resistor tails avoid Vdsat, but they are not cut by pd, and in a pd transient the summer's tail gates rose to 1.78 V and its tails conducted. Wider input devices lower their Vgs instead. At 56/0.35 um (four fingers) the tails keep 104 to 155 mV at every corner (levels rows stage2_loop_tail_margin_mv and summer_loop_tail_margin_mv), and the gate capacitance at the sense node still leaves the loop's peaking at 2.3 dB at ff -40 C. A 0.15 um mirror was also tried and rejected, because its output conductance moved the level by up to 170 mV.

The amplifier's gm is lowered to about 40 uS by 44 kohm between its sources, so the loop crosses well below the sense pole on the 1 to 1.5 pF of tail gates. At wake from pd the stage 2 output settles within 5 mV in about 60 ns and the summer output in 120 to 175 ns.
