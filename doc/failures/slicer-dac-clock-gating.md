# Clock-gated slicer trim DAC arrived too late

To keep the DAC current off during precharge, its units were switched to ground through clocked nmos below the bit and sign switches. The DAC's internal nodes then charged from the integrating node during precharge. A scratch run at ff showed the integrating node on the DAC side still 40 mV below vdd when evaluation began, and the DAC current started only after the integrating node had fallen by half. The step at code 16 was 4.0 mV at tt but 0.7 mV at ff, and ss gave no usable threshold.

With the bit and sign switches moved to the units' gates and a clocked switch at each unit's source, the floating source lifted the unit's gate above vdd by coupling during precharge (2.8 V in a scratch run at tt) and the step fell to 0.25 mV. Gating the DAC from the same clock edge that starts the integration does not work here, so the DAC current is continuous.
