# Slicer trim DAC with one summing node on one side

The first DAC summed its binary units on one node and connected that node to one integrating node through the sign switch. With every bit off, a scratch run at tt still decided a ±5 mV input one way. The summing node and the sign switch added capacitance to one integrating node only, which slowed that side.

A later version gave each bit a sign switch and a bit switch in series at the integrating node. Those nmos switches pass a node that sits near vdd at the start of evaluation, so they carry only a small part of the unit current when it matters, and doubling the unit current raised the step by only 17 %.
