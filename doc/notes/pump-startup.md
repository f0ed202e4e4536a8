# Charge pump settles after WARMUP

The start-up bench first checked only the bias currents and the amplifier outputs, and met its
0.5 us limit with 0.35 us at tt. Once the charge pump's own gate nodes were added (each held to
0.1 % of its final voltage, which is about 1 % of current), the figure became 1.25 us at tt:
the wide-swing cascode sources have long-channel bottom devices (40/16 and 80/12 um) whose gate
capacitance the 10 uA reference charges slowly. CAL then starts with the UP and DN currents a few
percent off their final value. The fix, still open, is a start-up assist that precharges the pump
gates while en rises, without giving up the device area that sets the current matching.

The same run of the loop bench's closed-loop deck at tt (1.06 us, started 1 degree off the
predicted lock point) shows what it costs: in the first three cycles of CAL the error swung
from +1.5 to -1.1 degrees, about four times faster than the loop gain of 0.15 per cycle allows,
because the UP and DN currents still differ while the pump's gates settle.
