# Error slicer's trim code moves the data slicer

The data and error slicers of a half share the summer output. A trim code pulls current from
one integrating node of the error slicer, so during evaluation its two integrating nodes fall
at different rates. Each node couples to its own input through the input pair's gate-drain
capacitance, so the error slicer kicks the shared inputs back differentially, and the data
slicer beside it samples that kick as an offset. A retrim with data flowing cannot remove it,
because a data slicer's ones density is one half for every threshold inside the eye.

Scratch runs of the two slicers of one half, driven from 300 Ω and clocked by the bench's old
inverter chain, measured the data slicer's threshold after 60 clock periods at each error code
(the DAC then took tens of nanoseconds to settle, see the note on the DAC's settling). With the
first slicer the shift from code 0 was:

| error code | tt | ff |
|---|---|---|
| +16 | +0.5 mV | +1.9 mV |
| +32 | +3.1 mV | +7.5 mV |
| +48 | +8.0 mV | +15.2 mV |
| −32 | −4.5 mV | −7.3 mV |

Each integrating node now also drives the opposite input through a neutraliser (MXP, MXN), an
nfet whose source and drain sit on the node and whose gate sits on the other input. A device
of half the input pair's width matches the pair's gate-drain capacitance both in saturation
(two overlaps) and in triode (half the channel), so each input sees the sum of the two nodes'
swings and the DAC's imbalance reaches the inputs as common mode only. The same scratch run
at ff then showed shifts within the search's 0.23 mV step with 4 µm devices, and the opposite
sign (−7.3 mV at +32) with 8 µm ones. After the slicer's tail grew (below) the balance moved,
and 7 µm devices left ±0.7 mV at ±63 at ff, +0.4 and −2.9 mV at ±63 at ss, both taken as the
mean of the thresholds after a zero and after a one.

The neutralisers cost 23 ps of clock to settled output at ss and 125 °C (369 to 392 ps on the
old slicer_tap deck). The clocked tail went from 8 to 16 µm and the output drivers from 4 and
2 µm to 5 and 2.5 µm, which brought the same deck to 361 ps. Drivers of 6 and 3 µm with a
12 µm tail gave 359 ps but doubled the hysteresis at ff to about ±2.7 mV, so they were not kept.

slicer_trim measures each data slicer with both error slicers at code 0, +32 and +63 after
the search, and its offset_mv row covers the shift.
