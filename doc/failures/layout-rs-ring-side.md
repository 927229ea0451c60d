# li chain of the RS bank drawn across the whole row

Magic's and KLayout's DRC of stage 1 reported li.3 at both floor resistors of the RS bank, where an
li strip 45 um long, across the whole row, came within 0.085 um of each floor resistor's ring.

The loop that draws the li links between the RS units' rings ran over the RD strings' side names,
n on the left and p on the right, while the RS units are named p on the left. Each side's links
were therefore drawn between the other side's rings, and the last one crossed the axis.

The loop now takes the RS side's name from the side it draws.
