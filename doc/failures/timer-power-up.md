# pdh fell for 0.2 us while VDD ramped

The first version of the preset timer in clockgen let pdh fall from 3.26 to 3.47 us in a
whole-modulator run at tt (VDDH up at 2 us, VDD ramping from 2 to 4 us, pd high). For that
time the presets let go of the summing nodes, the OTA outputs and the CMFB capacitors.

Cause: the receiver of the timer was a plain inverter of the timer capacitor. The
capacitor charges through the hv precharge device, whose gate drive is only the VDD that
is still ramping, so it lags VDD, and the receiver read it as discharged.

Fix: pd also holds the receiver (hold_b is a NOR of the timer and pd), so hold stays high
whenever pd is, whatever the capacitor holds. The same run with the fix keeps pdh high
until 21.74 us, 15.7 us after pd falls.
