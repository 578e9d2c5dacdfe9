# pfd: eval node dipped when the arm node charged

With the arm transistor at the top of the eval stack, the eval node shared its charge with the stack nodes every time the clock went low and the arm node charged. A run with both clocks stopped at ff and 125 °C showed the floating eval node dropping from 1.6 V to 1.09 V, which leaves little margin above the trip point of buf.

The clock transistor is now at the top of the stack, so the eval node is cut off from the lower nodes while the clock is low. The same run shows a dip to 1.39 V, and the node then leaks back to the rail. The reset pull-up now also charges the stack nodes, which costs about 1.3 µA at 250 MHz.
