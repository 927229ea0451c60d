# sense shorted to vss

`signoff extract` of stage 2 reported vss with an extra lvt gate and three resistor ends, the
sense net.

The XMEA gate bars were extended down in metal 1 to the sense line, across the amplifier's
guard ring, which carries metal 1 tied to vss over its whole length.

The gate now leaves on via1 inside the ring and crosses the ring in metal 2. A metal 1 line
never crosses a guard ring in either stage.
