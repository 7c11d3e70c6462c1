# dfrtp_1 vectors of the loop_widths study, a label and the widths it changes; the others come from widths/dfrtp_1.tcl
# The widths of 5d2d54e with every loop device svt and the new names at
# their least (fbp and kp 0.42 as the hvt pFETs were, kn 0.42 as N9 and
# N10 were): the device change alone.
svt_draw {mn 0.52 mp 0.84 fb 0.36 fbp 0.42 lvt 0 smn 0.42 smp 0.64 kn 0.42 kp 0.42}
# The feedback gate at the netlist study's point (pFETs 0.64, stack 0.52),
# which halved the master's time constant at ss_125C_1v60.
fb_netlist {mn 0.52 mp 0.84 fb 0.52 fbp 0.64 lvt 0 smn 0.42 smp 0.64 kn 0.42 kp 0.42}
# The feedback's pFETs at the drawing's widest and the three-high stack at
# 0.84 um, since a stack of three gives up most of its gm to the two
# devices in series with the one that resolves.
fb_wide {mn 0.52 mp 0.84 fb 0.84 fbp 0.655 lvt 0 smn 0.42 smp 0.64 kn 0.42 kp 0.42}
# fb_wide with the keeper wide as well, the slave's half of the same change.
fb_keeper {mn 0.52 mp 0.84 fb 0.84 fbp 0.655 lvt 0 smn 0.42 smp 0.64 kn 0.52 kp 0.65}
# fb_keeper with the slave's gate wider, because sb carries the output
# inverter's 1.65 um of gate and the slave's time constant then rests on
# the gate that drives it.
slave_gate {mn 0.52 mp 0.84 fb 0.84 fbp 0.655 lvt 0 smn 0.64 smp 0.99 kn 0.52 kp 0.65}
# slave_gate with the master's inverter wider, to match the stronger
# feedback: m's wiring is fixed, so more gm costs only the pair's own gate
# and drain capacitance.
inverter_wide {mn 0.84 mp 1.33 fb 0.84 fbp 0.655 lvt 0 smn 0.64 smp 0.99 kn 0.52 kp 0.65}
# slave_gate with the master inverter's nFET in lvt, which raises its gm at
# the balance point at the same capacitance.
slave_gate_lvt {mn 0.52 mp 0.84 fb 0.84 fbp 0.655 lvt 1 smn 0.64 smp 0.99 kn 0.52 kp 0.65}
# Every name at its widest, where self-loading should show.
all_widest {mn 1.36 mp 1.33 fb 1.02 fbp 0.655 lvt 0 smn 1.36 smp 0.99 kn 0.68 kp 0.65}
