# Command benches without the kit's ngspice initialisation

The project's own benches (lane, model, logic, slicer_dac_step, slicer_trim and the characterisation) start ngspice in their own run folders. ngspice reads `.spiceinit` only from its working folder and from HOME, so these runs never read the kit's initialisation, which sets `ngbehavior=hsa` and `ng_nomodcheck`. The sign-off command's own decks do read it. Devices with several fingers were therefore modelled one way in ctle_ac or levels and another way in the lane and the model's characterisation, and the whole lane took about 95 CPU seconds to parse in place of 5. A scratch parse of chains of inverters grew with the square of the device count without `ng_nomodcheck` (2.4 s for 200 devices, 65.5 s for 1,600), and took 4.0 s for 1,600 with the kit's settings.

Each run folder now gets the kit's `spinit` from PDK_ROOT as its `.spiceinit`, with one thread. A missing PDK_ROOT, a missing file or a file without `ngbehavior=hsa` stops the run. Every figure from these benches made before this change came from the other device model, and the runs were made again.
