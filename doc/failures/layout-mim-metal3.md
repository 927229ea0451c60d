# Metal 3 too near a MIM capacitor

Stage 2's first source capacitor halves and the peaking halves stacked on the axis gave
capm.11 in Magic's DRC: "MiM cap spacing to unrelated metal3 < 1.34um".

The source rails in metal 3 ran 0.8 um from one half's capacitor layer, and the stacked halves'
bottom plates, 0.2 um outside their capacitor layer, came within 1.08 um of the next half's. The
kit keeps any metal 3 that is not the capacitor's own plate 1.34 um from the capacitor layer.

The source capacitor halves moved out to 1.4 um beyond the rails, stacked halves keep 1.6 um
between their capacitor layers, and every other metal 3 near a capacitor keeps the same
distance.
