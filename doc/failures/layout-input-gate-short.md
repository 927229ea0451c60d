# inp shorted to outn

The first `signoff extract` of stage 2 reported "the ports inp and outn are shorted".

The via stack for inp was placed at the centre of each XMIP half, which is its drain strip, and
not on the gate bar 0.5 um outside the half's outer strip.

The stacks now take their place from the gate bar's recorded position in the script, not from
the device's centre.
