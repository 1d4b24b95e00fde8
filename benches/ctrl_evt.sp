TROPA control block as XSPICE logic: the ctrl bench's sequence on the view that dc and tx include
.include ../build/rtl/tropa_ctrl_evt.spice
.include ctrl_sequence.spice
.end
