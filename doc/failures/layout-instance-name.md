# Generator instance named twice

Adding the level loop's mirror to stage 2 gave nwell, tap and contact errors in Magic's DRC on
the input pair, which had been clean.

The mirror's dummies were named `xpdl` and `xpdr`, the names of the input pair's dummies. When an
instance of that name exists, `magic::gencell` changes that instance instead of making a new one,
so the pair's lvt dummies were redrawn as pmos.

Every instance in the scripts now has a name of its own; the mirror's dummies are `xmdl` and
`xmdr`.
