# RD strings open between their units

The first `signoff extract` of stage 1 with its RD strings reported rdp1 and rdn1 each split in
two: one part with the first resistor's far end and the first switch's drain, the other with the
second resistor's near end and the second switch's source.

Each unit's riser came down on a via2 at the follower-source height, where the next unit's middle
node was expected in metal 2, but that node's metal 2 joined only its own resistor and switch and
stopped short of the riser.

Every unit after the first now runs its middle node in metal 2 out to the riser of the unit before
it, as the fixed resistor already did.
