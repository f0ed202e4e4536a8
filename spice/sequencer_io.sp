* sequencer with its kit standard-cell output buffers

.subckt sequencer_io CLK RST_N START TEST ip cf_low en preset pump track test_en DONE NO_TONE VDDD VSS

* logic in Icarus; a single threshold keeps the bridge from passing unknown states,
* which Icarus takes as extra clock edges
aadc [CLK RST_N START TEST ip cf_low] [d_clk d_rst d_start d_test d_ip d_low] seq_adc
.model seq_adc adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1p fall_delay=1p
aseq [d_clk d_rst d_start d_test d_ip d_low] [d_en d_preset d_pump d_track d_test_en d_done d_no_tone] seq_cosim
.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
adac [d_en d_preset d_pump d_track d_test_en d_done d_no_tone] [en_l preset_l pump_l track_l test_en_l done_l no_tone_l] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vddd} t_rise=50p t_fall=50p

* The bridge draws nothing from ip, so the D pin of the first synchronizer flop is put in
* by hand, at the tt liberty's 1.98 fF for sky130_fd_sc_hd__dfrtp_1.
Cflop_ip ip VSS 1.98f

* output buffers
Xbuf_en en_l VSS VSS VDDD VDDD en sky130_fd_sc_hd__buf_2
Xbuf_preset preset_l VSS VSS VDDD VDDD preset sky130_fd_sc_hd__buf_2
Xbuf_pump pump_l VSS VSS VDDD VDDD pump sky130_fd_sc_hd__buf_1
Xbuf_track track_l VSS VSS VDDD VDDD track sky130_fd_sc_hd__buf_1
Xbuf_test_en test_en_l VSS VSS VDDD VDDD test_en sky130_fd_sc_hd__buf_2
Xbuf_done done_l VSS VSS VDDD VDDD DONE sky130_fd_sc_hd__buf_1
Xbuf_no_tone no_tone_l VSS VSS VDDD VDDD NO_TONE sky130_fd_sc_hd__buf_1

.ends
