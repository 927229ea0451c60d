# Error slicer's trim code shifts the data slicer

In slicer_tap the error slicer shares the data slicer's inputs, as it does on the summer output. With the error slicer at trim code +16, the data slicer failed to decide the 5 mV input one way at ff, while with the error slicer at code 0 it decided both polarities in 172 ps.

A nonzero code connects the DAC's cascode to one of the error slicer's integrating nodes, which makes that slicer's kickback on the shared inputs unequal. Through the summer's output resistance of about 300 Ω this appears to the data slicer as an offset of more than 5 mV at ff.

The slicer_tap bench holds the error slicer at code 0. In the lane the data slicer's trim is found before dLev moves the error slicer's code, so the data slicer's offset shifted as dLev adapted. The shift was then measured over the code range and removed in the slicer itself, as the note "Error slicer's trim code moves the data slicer" describes.
