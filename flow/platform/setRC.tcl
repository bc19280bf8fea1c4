# wire RC for placement estimates, from the technology LEF's layers
set_wire_rc -signal -layer Metal2
set_wire_rc -clock -layer Metal3
