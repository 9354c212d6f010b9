* CURB operating-point tie

* Tie every node to ground through 1 Tohm, so that the operating point converges.
* Nodes reached only through off transistors, and floating gates behind the 55 mohm series
* resistor of the kit's MIM model, otherwise leave the matrix singular. The tie leaks 1 pA/V.
.option rshunt=1e12
