# Error slicers above every one on the trained codes

The first run of the lane on trained codes (`signoff sim signoff/mesorx.toml lane --corner tt`, schematic) received all 136 compared bits without error, with a summer eye of 242.9 mV, and then stopped because the error bits never changed. The logic had trained dLev to 37 in both halves on the model, whose DAC curve is the stand-in of 4 mV a step, so it put the error slicers at about 148 mV, near the mean one level of 150 mV. The transistor error slicers at code 37 read zero on every one of the compared bits, whose summer output spans 119 to 175 mV, so their threshold at that code lies above 175 mV. The model's DAC curve, not the lane, is what differs.

Stopping the bench there hid every other figure of the run. The eout check now counts every compared error bit as a mismatch when the bits can't be fitted (never changing, or at an unknown level), prints the reason, and gives its result in eout_mismatches, which the project row lane_eout holds at zero. The error bits that disagree with a fitted threshold, which were only printed before, now fail that row too.
