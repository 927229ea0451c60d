# Guard rings of different widths abutted

Stage 2's peaking columns were first stacked with each device's guard ring on its neighbour's.
Magic's DRC reported "This layer can't abut or partially overlap between subcells" where the
1.93 um ring of a 5 um tail met the 1.68 um ring of a 1 um cross transistor.

The two rings' contact rows overlapped over part of their length only, which Magic refuses
between subcells.

Stacked devices now keep 0.5 um between their ring centre lines, and an li bridge joins each
ring to the next in the column, so that one tie to vss serves the column.
