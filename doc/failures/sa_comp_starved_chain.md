# sa_comp: a series-starved delay stage gave no delay

**Seen** (scratch transient at tt): stage "min NMOS switch over a 0.15u/20u NMOS with its gate at VDD"
dropped its output from 1.2 V to 0.08 V in 0.1 ns; CLKD came 0.3 ns after CLK.

**Cause.** The long device, always on, held a channel of ~15 fF on the node between it and the switch,
sitting at 0 V. When the switch closed, the 1 fF output shared its charge into that reservoir at once.

**Fix.** The long device on the output side, a PMOS with its gate at VSS under a minimum PMOS switch
(VDD - switch - long P - out): the switch node is small, and the long device's channel charge comes
from the supply side while it is saturated, so the output rises at the saturation current (0.15u/5u:
CLKD 3.4 ns at tt). Each following stage has its weak device on the other side, so slow edges meet a
weak device and the crowbar current stays small.
