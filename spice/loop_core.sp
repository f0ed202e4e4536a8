* pigment-lock loop core: loop buffer, inverting amplifier, lowpass filters, hold pair, readout

.subckt loop_core vcp vref vq vi vci vcq atest track ibn_loop ibn_inv ibn_read VDDA VSS

* loop buffer, vq = vcp
Xbuffer vcp vq vq ibn_loop VDDA VSS buffer_amp

* vi = 2 vref - vq
Xinverter vq vref vi ibn_inv VDDA VSS inverting_amp

* lowpass filters into the hold capacitors
Xlowpass_i vi li VSS lowpass
Xlowpass_q vq lq VSS lowpass

* track switches and hold capacitors
Xhold li lq vci vcq track VDDA VSS hold_pair

* test readout, atest = vref + vci - vcq
Xreadout vci vcq vref atest ibn_read VDDA VSS readout_amp

* estimated wire loads
Cwire_vq vq VSS 60f
Cwire_vi vi VSS 40f
Cwire_li li VSS 20f
Cwire_lq lq VSS 20f
Cwire_vci vci VSS 40f
Cwire_vcq vcq VSS 40f
Cwire_vref vref VSS 80f

.ends loop_core
