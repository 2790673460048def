puts stderr "fake ngspice: simulation aborted"
exit 3
