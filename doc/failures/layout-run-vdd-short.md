# run shorted to vdd

`signoff extract` of stage 2 reported vdd with an extra nmos gate, nmos drain and pmos drain,
the devices of the run net.

The level loop mirror's n-tap ring was tied to its vdd bar by via1 on the ring's bottom line,
and those vias' metal 2 landed on the run track that passes under the mirror.

The ring is now tied on its two side lines, where the vdd bar is extended to meet it.
