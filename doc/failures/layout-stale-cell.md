# Layout built over a stale cell

A second build of stage 2 in the same folder gave a GDS of 106 by 250 um instead of 41 by 92 um,
and signoff's KLayout DRC reported li.6 and m1.6 areas at points outside the stage. The first
build had stopped after Magic saved the cells and before it wrote the GDS.

Magic's `load ctle_stage2` reads a cell of that name if one is on disk, and the generator reuses a
device cell whose file is there. The script then placed every device a second time over the old
ones, and the old subcells came in at twice their scale.

`make` now empties the stage's own folder under `build/layout` before it runs the script, and
each stage is built in a folder of its own.
