# wire RC for the estimates before extraction
#
# set_wire_rc takes each layer's resistance and capacitance from the
# technology LEF, which is the kit's. The final parasitics come from
# extract_parasitics with the kit's RC rules (RCX_RULES), not from these.
set_wire_rc -signal -layer met2
set_wire_rc -clock -layer met3
