# Source rails between the CLF and CS capacitors

Magic's DRC of stage 1 reported met4.5b and met4.2 between the sourcep rail and the CLF
capacitors' top plates, and capm.11 where the CLF bottom plates came within 1.0 um of the CS
capacitors below them.

The metal 4 rail over the CS bank sat 0.6 um from the capacitor layers either side, which left
0.395 um to the 15.56 um plates against the 0.4 um that metal 4 over 3 um wide needs, and the metal
3 plates of one bank within 1.34 um of the other's capacitor layer.

The rail keeps 0.9 um from the capacitor layers on both sides, and the two banks 1.8 um.
