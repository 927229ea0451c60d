# Wells of the switch complements

Stage 1's RS switch complements, four pmos over four nmos, first gave "Can't overlap those layers"
where the pmos n-wells met the nmos p-wells, and then nwell.2a inside the well drawn over the pmos
row.

The generator draws each pmos well and each nmos p-well 0.265 um outside its ring, so the 0.5 um
between the rows left the wells overlapping. The well then drawn over the row reached 1.5 um either
side of the pmos centres, short of the generator's own wells at 1.595 um, and the steps between
them counted as well spacing.

The rows are now 0.8 um apart and the well over the row reaches 1.6 um. The RD complements over
the loads share the loads' well in the same way.
