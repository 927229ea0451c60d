# CTLE peaking tails short of headroom at peak 3

The levels bench first judged its device margins at code 0 alone, where stage 2's peaking pairs carry no current. Stepped through every row of the code table, `signoff sim signoff/mesorx.toml levels --corner tt` (then ss and ff) put the peaking tails at 16.0 mV of Vds - Vdsat at tt 125 C, 21.8 mV at ss 125 C and 6.9 mV at ff 125 C, with long runs of 355 mV at the pads, all at code 3, where peak is 3 and both pairs run. Cold they kept 141 to 151 mV.

Each tail's drain is the source of a cross-coupled pair of 1/0.25 or 2/0.25 um, which at 25 or 50 uA and with its source 0.26 V above its body needed 0.91 V of Vgs at tt 125 C. With stage 2's output held at 1.18 V that left the tails 0.23 V of Vds against 0.16 V of Vdsat at rest, and a long run takes another 50 mV from the lower side.

The four cross-coupled devices are now nfet_01v8_lvt of the same sizes, which lowers their Vgs by about 0.11 V at the same current and transconductance. The same bench now gives the peaking tails 125 to 274 mV on the schematic over tt, ss and ff at both temperature ends, and an operating point at ff -40 C with both pairs on gives 0.68 mS of transconductance a side against the 0.95 kohm load resistor, a loop gain of 0.64, under the 0.7 that the note on the cross-coupled pairs keeps at the fast corner.
