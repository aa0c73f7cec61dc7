* vetref top level
.include vr_core.spice
.include vr_start.spice
.include vr_buf.spice
.include vr_rtrim.spice
.include vr_tmux.spice

* Analog blocks, each loop broken into a port pair
* V2 / V2G is the core loop, VOUT / VFB the buffer loop; VDDS feeds the start-up branch alone.
.subckt vr_analog VDD VSS VDDS EN EN_B V2 V2G VOUT VFB TP S0 S1 S2 S3 S4 S0B S1B S2B S3B S4B TOUT TOUTB TVBE TVBEB RDY
xcore VDD VSS EN V1 V2 V2G V5 VX V6 VE1 V7 V8 VZA VZB VCP vr_core
xstart VDDS VSS EN V2 V6 VE1 RDY vr_start
xbuf VDD VSS EN_B RDY VOUT VT V7 V8 VZA VZB vr_buf
xtrim VFB VT VSS S0 S1 S2 S3 S4 S0B S1B S2B S3B S4B vr_rtrim
xtmux VDD VSS VOUT V2G VCP TP TOUT TOUTB TVBE TVBEB vr_tmux
.ends vr_analog

* The IP: analog blocks and control logic, loops closed
.subckt vetref VDD VSS PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TSEL1 TSEL0 VOUT TP
xana VDD VSS VDD EN EN_B V2 V2 VOUT VOUT TP S0 S1 S2 S3 S4 S0B S1B S2B S3B S4B TOUT TOUTB TVBE TVBEB RDY vr_analog
xctrl VDD VSS PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TSEL1 TSEL0 EN EN_B S4 S3 S2 S1 S0 S4B S3B S2B S1B S0B TOUT TOUTB TVBE TVBEB vr_ctrl
.ends vetref
