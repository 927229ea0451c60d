# Load dummies placed for two fingers

When stage 1's loads went from two fingers of 5 um to four of 2.5 um, `signoff extract` reported
outp shorted to outn and to vdd, and Magic's DRC reported diffusion spacing at the loads' dummies
and metal 3 spacing between the two output risers.

The dummies were placed one finger pitch outside the load's centre, right for two fingers, so with
four they overlapped the outer fingers and the gate bar beside them. The output risers, 1 um apart,
had grown 2 by 2 via arrays whose pads left 0.27 um between them.

The dummies' place now follows the finger count, and the followers sit 0.3 um further from the
axis, so that the output risers are 1.6 um apart.
