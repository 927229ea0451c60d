# inp shorted to the RD strings

After the merge of ctle-sizes-1, `signoff extract` of stage 1 reported inp with an extra nmos
drain and two resistor ends, and no nets rdp2 and rdn2.

The second RD switch grew from 2 to 4.5 um wide, which took its lower bar, and the metal 3 riser
that ends there, down to 22.2 um, the height of the inp line that runs in metal 3 to the left
edge.

The input links now run 0.5 and 1.5 um under the pair's centre, below every RD riser.
