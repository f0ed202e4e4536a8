* pigment-lock macro core

.subckt pigment_lock LOIP LOIN LOQP LOQN RFP RFN BBIP BBIN BBQP BBQN CLK RST_N START TEST
+ DONE NO_TONE ATEST VDDA VDDD VSS

Xlo LOIP LOIN LOQP LOQN RFP RFN BBIP BBIN BBQP BBQN vci vcq test_en VDDD VSS lo_path

Xdetector BBIP BBIN BBQP BBQN ip vcp pump preset en vref ibp_limi ibp_limq ibp_limqb ibp_limd
+ ibn_pump ibn_rep ibn_pre ibn_start VDDA VSS phase_detector

Xcore vcp vref vq vi vci vcq ATEST track ibn_loop ibn_inv ibn_read VDDA VSS loop_core

Xbias en test_en vref ibn_rep ibn_loop ibn_inv ibn_read ibn_pump ibp_limi ibp_limq
+ ibp_limqb ibp_limd ibn_pre ibn_start VDDA VSS bias

Xlevel vcp en cf_low VDDA VSS level_detect

Xsequencer CLK RST_N START TEST ip cf_low en preset pump track test_en DONE NO_TONE VDDD VSS
+ sequencer_io

* estimated wire loads of the long nets between blocks
Cw_vcp vcp VSS 10f
Cw_ip ip VSS 23f
Cw_vci vci VSS 15f
Cw_vcq vcq VSS 15f
Cw_vref vref VSS 20f
Cw_en en VSS 30f
Cw_track track VSS 15f
Cw_pump pump VSS 10f
Cw_preset preset VSS 10f
Cw_test_en test_en VSS 20f

.ends
