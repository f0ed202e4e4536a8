# Charge pump settles after WARMUP

The start-up bench first checked only the bias currents and the amplifier outputs, and met its
0.5 us limit with 0.35 us at tt. Once the charge pump's own gate nodes were added (each held to
0.1 % of its final voltage, which is about 1 % of current), the figure became 1.25 us at tt:
the wide-swing cascode sources have long-channel bottom devices (40/16 and 80/12 um) whose gate
capacitance the 10 uA reference charges slowly. CAL then starts with the UP and DN currents a few
percent off their final value. The fix, still open, is a start-up assist that precharges the pump
gates while en rises, without giving up the device area that sets the current matching.
