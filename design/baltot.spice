* baltot channel, top level

* Channel with its three loop-break ports apart: the CSA loop at CSAOUT (amplifier side CSAA,
* core side CSAOUT), the ToT loop at the OTA's input gate SENSE (feedback side TOTIN), and the
* baseline holder at its output BLH (TOTIN side is TOTIN). baltot below joins them.
.subckt baltot_core IN OUT VTH VBL POL RANGE EN CSAA CSAOUT TOTOUT SENSE BLH TOTIN VDD VSS
Xcsa_core IN d1 CSAOUT pzout mirp mirn casn VDD VSS csa_core
Xcsa_feedback IN CSAOUT mirp mirn casn ibfb ibstb enib boost VDD VSS csa_feedback
Xcsa_amp d1 CSAA ibamp VDD VSS csa_amp
Xbuffer pzout TOTIN POL ibcb VDD VSS current_buffer
Xtot TOTIN SENSE TOTOUT TOTOUT VBL RANGE ibota ibid VDD VSS tot_stage
Xholder TOTOUT VBL BLH ibblh rdyb inr VDD VSS baseline_holder
Xcomparator TOTOUT VTH OUT rdy ibcmp VDD VSS comparator
Xbias EN POL RANGE eni enib rdy rdyb boost mirp mirn inr ibamp ibfb ibstb ibcb ibota ibid ibblh ibcmp VDD VSS bias

* estimated wire loads, outside the drawn CSA core
Xw_csa CSAA VSS cparasitic c=20f
Xw_totin TOTIN VSS cparasitic c=30f
Xw_totout TOTOUT VSS cparasitic c=25f
Xw_out OUT VSS cparasitic c=10f
Xw_bias_amp ibamp VSS cparasitic c=40f
Xw_bias_id ibid VSS cparasitic c=40f
Xw_rdy rdy VSS cparasitic c=30f
Xw_rdyb rdyb VSS cparasitic c=30f
.ends baltot_core

.subckt baltot IN OUT VTH VBL POL RANGE EN VDD VSS
Xcore IN OUT VTH VBL POL RANGE EN csaout csaout totout totin totin totin VDD VSS baltot_core
.ends baltot
