# Boost and tap held at their rails after training

The model bench trains the real logic on the model at the centre of the closed-loop phase sweep. At tt, ss and ff the boost code ended at 15 with the loop still asking for more, and at tt and ss the tap ended at −31 as well. rx_core raised the rail alarms of both loops while tracking, so model_assertions failed at every corner, while the wake rows passed.

The boost loop steps by the sign of e·d[k−2], which nulls the second post-cursor h2. The pulse responses of the characterised model, taken at the even summer output at the peak of the code 8 response, keep h2 positive at every code and corner. The smallest values are 7.2 mV at tt (27 °C, 1.8 V), 3.6 mV at ss (95 °C, 1.8 V) and 6.2 mV at ff (−10 °C, 1.8 V), near code 8 at tt and ss and at codes 13 to 15 at ff. h2 rises again at the higher codes at tt and ss, where the peaking drives h1 to −47 mV at tt and −107 mV at ss at code 15, beyond the tap's range of about ±55 mV. The loop therefore always finds h2 above zero and walks to code 15, and the tap follows h1 to its rail. The code table also moves h1 by as much as 19 mV (10 tap codes) for one boost step at ss, between codes 8 and 9.

Three changes to the boost loop were tried in scratch copies of `rtl/rx_adapt.sv`, each on the parameters of the three corners' bench runs (at ff with the sections of the second point taken again once the fault of the unstable section was fixed), with a sweep of 12 phases, the wake case and a fresh training at the held phase.

| Attempt | Boost law | Result |
|---|---|---|
| 1 | step up while the tap is above +8, down while it is below 0, only after four windows without a tap ramp | no alarm at any corner; wake_code_steps 1 at tt, 4 at ss and 3 at ff, and 1 bit error after lock at ss |
| 2 | e·d[k−2] as before, but no step up while the tap is at or below −10, and a step down while it is at or below −20 | wake_code_steps 4 at tt; TRAIN time-outs, 2 bit errors after lock and a distance of 12 codes at ss; the boost still held at 15 at ff |
| 3 | as attempt 1 with a target band of +2 to +6 | every row met at tt; wake_code_steps 4 at ss and 6 at ff |

A law that keeps the codes off the rails leaves several equilibria whenever one boost step moves the tap by more than the band, so the codes after wake and those of a fresh training settle at different boost codes, and the dLev and tap that follow them differ by several steps. A band narrow enough for one equilibrium would toggle the boost at the steps of 10 tap codes. None of the three meets wake_codes and model_assertions together at every corner, so the logic keeps the law of the plan and model_assertions stays open with the rail alarms as its figure. A boost range whose h2 crosses zero inside the code table, with smaller steps of h1 between codes, is what the loop needs.
