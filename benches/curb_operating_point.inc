* CURB operating-point tie

* Tie every node to ground through 1 Tohm, so that the operating point converges.
* Nodes reached only through off transistors, and floating gates behind the 55 mohm series
* resistor of the kit's MIM model, otherwise leave the matrix singular. The tie leaks 1 pA/V.
.option rshunt=1e12

* Start the clock-loss detector at 'clock present', with its four timers empty and its hold node
* full. Both clocks sit low until the first edge, so the operating point would otherwise charge
* the stuck-low timers and park the pump at once.
.ic v(xdut.xclkdet.low1)=0 v(xdut.xclkdet.low2)=0
.ic v(xdut.xclkdet.high1)=0 v(xdut.xclkdet.high2)=0
.ic v(xdut.xclkdet.held_b)={vdd}
