.subckt emmer_lift VPV VOUT VDDA VDDD VSS CLK EN RESET_N REUSE_EN READY VOUT_OK
xseq CLK EN RESET_N PON ISO_ON CKG READY VDDD VSS wake_seq
xiso VCORE VOUT VDDA VCK PON ISO_ON VSS iso_switch
xphase CKG REUSE_EN P1 P2 P3 VCK VSS phase_gen
xdrva P1 P2 BPA VPV VCK VSS bp_driver
xdrvb P2 P1 BPB VPV VCK VSS bp_driver
xcore VPV BPA BPB P3 VCORE VSS dickson_core
xdetect VOUT VPV PON VOUT_OK STOP VSS vout_detect
xosc VPV STOP CS_CK CS_CKB VSS cs_osc
xcspump VPV STOP CS_CK CS_CKB VOUT VSS cs_pump
.ends
