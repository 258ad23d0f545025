* drawn core: input device, cascode and switch, bias mirror, divider, mode gates

.include mode_control.sp
.include input_stage.sp
.include cascode_switch.sp
.include bias_mirror.sp
.include cascode_divider.sp

.subckt peggain_core rfin gate_feed g1 src out hg mg en iref vdd vss
xmode hg mg en gate_mid gate_rest enb wake_b vdd vss mode_control
xinput rfin gate_feed g1 src d1 enb vss input_stage
xcascode d1 out vcas gate_mid gate_rest vdd vss cascode_switch
xbias iref vcas g1 enb wake_b vdd vss bias_mirror
xdivider vdd vcas enb vss cascode_divider
.ends peggain_core
