* LO path: four LO drivers with delay lines, Q-side test load, I and Q mixers

.subckt lo_path LOIP LOIN LOQP LOQN RFP RFN BBIP BBIN BBQP BBQN vci vcq test_en VDDD VSS

* LO drivers
xdrv_ip LOIP dl_ip dlb_ip lo_ip VDDD VSS lo_driver
xdrv_in LOIN dl_in dlb_in lo_in VDDD VSS lo_driver
xdrv_qp LOQP dl_qp dlb_qp lo_qp VDDD VSS lo_driver
xdrv_qn LOQN dl_qn dlb_qn lo_qn VDDD VSS lo_driver

* delay lines, I gated by vci and Q by vcq
* two units on dl and one on dlb, whose stage is half the size of the first
xdly_ip_a1 dl_ip vci VSS delay_line
xdly_ip_a2 dl_ip vci VSS delay_line
xdly_ip_b dlb_ip vci VSS delay_line
xdly_in_a1 dl_in vci VSS delay_line
xdly_in_a2 dl_in vci VSS delay_line
xdly_in_b dlb_in vci VSS delay_line
xdly_qp_a1 dl_qp vcq VSS delay_line
xdly_qp_a2 dl_qp vcq VSS delay_line
xdly_qp_b dlb_qp vcq VSS delay_line
xdly_qn_a1 dl_qn vcq VSS delay_line
xdly_qn_a2 dl_qn vcq VSS delay_line
xdly_qn_b dlb_qn vcq VSS delay_line

* test load on the Q phases
xtest dl_qp dl_qn test_en VDDD VSS test_load

* mixers, RF shared
xmix_i RFP RFN lo_ip lo_in BBIP BBIN VSS mixer
xmix_q RFP RFN lo_qp lo_qn BBQP BBQN VSS mixer

* estimated wire load, driver to mixer
cw_lo_ip lo_ip VSS 10f
cw_lo_in lo_in VSS 10f
cw_lo_qp lo_qp VSS 10f
cw_lo_qn lo_qn VSS 10f

* estimated wire load, delay-line taps
cw_dl_ip dl_ip VSS 5f
cw_dl_in dl_in VSS 5f
cw_dl_qp dl_qp VSS 5f
cw_dl_qn dl_qn VSS 5f
cw_dlb_ip dlb_ip VSS 5f
cw_dlb_in dlb_in VSS 5f
cw_dlb_qp dlb_qp VSS 5f
cw_dlb_qn dlb_qn VSS 5f

.ends lo_path
