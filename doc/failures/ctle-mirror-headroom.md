# CTLE mirror unit and tail headroom

The mirrors were first built from a 2/0.5 um unit. A scratch large-signal transient of the CTLE (long runs of +-355 mV at the pad, code 15) at ss and 125 C left the stage 1 tails 20 mV of Vds - Vdsat on the low side of a run, the follower sinks 90 mV, the stage 2 tails 100 mV and the peaking tails -120 mV.

At 25 uA the 2/0.5 um unit runs at about 0.2 V of overdrive, and the stage 1 sources fall to 0.24 V on the low side of a long run at ss.

The unit became 5/0.5 um in both stages. The same run gives 100 mV or more on the stage 1 tails and 170 mV on the stage 2 tails. The wider tails add capacitance at the stage 1 sources. Together with the stage 2 degeneration raised to 1.8 kohm and the summers instantiated as the load, the code 0 boost rose from 1.3 dB to 3.05 dB at tt and 4.8 dB at ss 125 C, close to the 5 dB limit. The fixed capacitor across the stage 2 degeneration was cut from 77 fF to 20 fF, which brought code 0 back to 1.2 dB at tt.

On bias_gen, which gives 26.3 uA at ss 125 C, `signoff sim signoff/mesorx.toml levels --corner ss` read the stage 1 tails at 89 mV of Vds - Vdsat on long runs, and ctle_tran read 85 mV at code 15. A 7.5 um unit restored the margin but added drain capacitance at the sources and raised the code 0 boost from 1.0 to 2.0 dB at tt. The stage 1 diode, tails and follower sinks went to 0.35 um instead, which lowers their overdrive without more drain area: the tails then keep 120 mV at ss 125 C, the boost rows move by under 0.5 dB, and the follower sinks became 4.5 um wide (90 uA) so that the stage 1 output stays under 1.3 V at ff -40 C (1.296 V).
