* drawn core: input device, cascode and switch, bias mirror, divider

.include input_stage.sp
.include cascode_switch.sp
.include bias_mirror.sp
.include cascode_divider.sp

.subckt peggain_core rfin gate_feed g1 src out hg iref vdd vss
xinput rfin gate_feed g1 src d1 vss input_stage
xcascode d1 out vcas hg vdd vss cascode_switch
xbias iref vcas g1 vss bias_mirror
xdivider vdd vcas vss cascode_divider
.ends peggain_core
