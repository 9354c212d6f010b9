CURB voltage doubler
====================

CURB is a low-ripple voltage doubler hard macro on IHP SG13G2. It turns the 1.2 V core supply into a photodiode reverse bias near 2.3 V, with at most 8 mV of filtered ripple at a 50 uA load, so you can bias the photodiode of a receiver front end without putting the pump clock into the transimpedance amplifier's input. PGOOD tells your logic when the output is up, and a start-up test mode lets a production tester measure the time from a restart to PGOOD in clock cycles.

The pump core is a single-stage gate cross-coupled charge pump with two 20 pF flying capacitors, driven from a differential 50 MHz clock that you supply. An RC filter takes out the ripple, a resistor divider and a comparator against your 0.6 V reference give PGOOD, and an hv PMOS pulls the output to VIN whenever the pump restarts. A soft start ramps the rail of the pump's clock drivers, so no device sees more than its rating at any corner.

Symbol and pins
---------------

::

              +------------------------+
     VIN  ----|                        |---- VOUT
     CLKIN1 --|                        |
     CLKIN2 --|         CURB           |---- PGOOD
     VREF ----|                        |
     RST_N ---|                        |---- DONE
     TEST ----|                        |---- SDO
              |                        |
     VSS  ----|                        |
              +------------------------+

.. list-table::
   :header-rows: 1
   :widths: 12 12 18 58

   * - Pin
     - Direction
     - Level
     - Function
   * - VIN
     - supply
     - 1.14 to 1.26 V
     - Core supply of the pump, the comparator and the test logic
   * - VSS
     - supply
     - 0 V
     - Ground and substrate
   * - VOUT
     - output
     - about 1.94 VIN
     - Filtered bias output. Connect the load here and nothing else.
   * - CLKIN1, CLKIN2
     - input
     - VIN CMOS
     - Differential 50 MHz clock. CLKIN1 also clocks the test logic.
   * - VREF
     - input
     - 0.6 V
     - Comparator reference, a high-impedance gate input
   * - RST_N
     - input
     - VIN CMOS
     - Asynchronous reset, active low
   * - TEST
     - input
     - VIN CMOS
     - Start-up test request, active high, synchronised inside
   * - PGOOD
     - output
     - VIN CMOS
     - High while VOUT is above the trip (about 1.90 V)
   * - DONE
     - output
     - VIN CMOS
     - High while a test result is shifted out and held
   * - SDO
     - output
     - VIN CMOS
     - Serial test result

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Minimum
     - Typical
     - Maximum
   * - VIN
     - 1.14 V
     - 1.20 V
     - 1.26 V
   * - Junction temperature
     - -40 C
     - 27 C
     - 105 C
   * - Clock frequency, CLKIN1 and CLKIN2 in antiphase
     -
     - 50 MHz
     -
   * - Skew of CLKIN2 against the antiphase of CLKIN1
     - -1 ns
     - 0
     - 1 ns
   * - Clock source resistance and edge time
     -
     - 100 ohm, 100 ps
     -
   * - VREF, from a source of up to 10 kohm
     -
     - 0.600 V
     -
   * - Load current on VOUT
     - 0
     - 50 uA
     - 100 uA

The characterization below was run with these typical source conditions: VIN through 1 ohm, each clock through 100 ohm with 100 ps edges, VREF through 10 kohm, and the PGOOD, DONE and SDO pins loaded by 5 to 50 fF.

Electrical characteristics
--------------------------

All figures are from the sign-off run described at the end of this datasheet. The minimum and maximum are taken over the three corners (slow, tt and fast, see below), and the typical figure is the tt corner. The PGOOD trip gives the lowest and highest mean plus and minus three sigma over the corners, and the typical figure is the trip without mismatch. "Extracted core" means that the pump core and the flying capacitors are simulated from their extracted layout and the other blocks from their schematics with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 30 20 8 8 8 8 18

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Run and view
   * - VOUT
     - 50 uA
     - 2.208
     - 2.334
     - 2.453
     - V
     - load, extracted core
   * - VOUT/VIN
     - 50 uA
     - 1.937
     - 1.945
     - 1.947
     - 
     - load, extracted core
   * - VOUT/VIN, divider as the only load
     - CLKIN2 1 ns early or late
     - 1.989
     - 1.991
     - 1.991
     - 
     - skew, extracted core
   * - Open-circuit VOUT/VIN
     - fitted at 0 and 100 uA
     - 1.989
     - 1.992
     - 1.992
     - 
     - model, fitted to the extracted core
   * - Output resistance
     - fitted at 0 and 100 uA
     - 1068
     - 1118
     - 1249
     - ohm
     - model, fitted to the extracted core
   * - Filtered ripple, peak to peak
     - 50 uA
     - 0.47
     - 0.47
     - 0.70
     - mV
     - load, extracted core
   * - Ripple slope
     - fitted at 0 and 100 uA
     - 8.5
     - 8.5
     - 12.3
     - uV/uA
     - model, fitted to the extracted core
   * - Start-up, pump enable to within 2% of the final VOUT
     - 50 uA
     - 0.59
     - 0.89
     - 1.13
     - us
     - startup, extracted core
   * - Pump enable to PGOOD rising
     - 50 uA
     - 0.62
     - 0.96
     - 1.32
     - us
     - model bench, extracted core
   * - Largest fall of VOUT below VIN after the pull-up releases
     - 50 uA, start-up, power-up and test restart
     - 
     - 85
     - 85
     - mV
     - startup, function and testmode, extracted core
   * - PGOOD rising trip, mean and 3 sigma of mismatch
     - 40 samples a corner
     - 1.883
     - 1.899
     - 1.914
     - V
     - pgood, schematic
   * - PGOOD hysteresis, mean and 3 sigma of mismatch
     - 40 samples a corner
     - 13.8
     - 15.0
     - 16.3
     - mV
     - pgood, schematic
   * - Comparator delay, rising
     - VOUT ramp through the trip
     - 227
     - 297
     - 387
     - ns
     - model bench, schematic
   * - Comparator delay, falling
     - VOUT ramp through the trip
     - 156
     - 192
     - 230
     - ns
     - model bench, schematic
   * - Pull to VIN, time constant
     - restart, 50 uA
     - 94
     - 116
     - 123
     - ns
     - model bench, extracted core
   * - Input power
     - 50 uA, test logic included
     - 0.223
     - 0.247
     - 0.281
     - mW
     - load, extracted core and routed logic
   * - Test logic share of the input power
     - 50 MHz, no test running
     - 11.1
     - 12.7
     - 17.9
     - uW
     - load, routed logic on the kit's cells
   * - Efficiency, VOUT times load current over input power
     - 50 uA
     - 43.6
     - 47.2
     - 49.5
     - %
     - load, extracted core and routed logic
   * - Model VOUT against the transistors
     - 50 uA
     - 0.00
     - 0.01
     - 0.02
     - mV
     - model bench, extracted core

The drop of VOUT with load is the output resistance of about 1 kohm, and its open-circuit value is about 1.99 VIN. In the real-number model (``rtl/curb_model.sv``) the settled output is VOUT = VOUT_OPEN * VIN / VIN_FIT - ROUT * ILOAD, and the ripple is RIPPLE_OPEN + RIPPLE_SLOPE * ILOAD. After the pump enable, VOUT stays at VIN for START_DELAY (0.32 to 0.80 us) and then settles with TAU_START (91 to 112 ns). The model's VOUT at 50 uA agrees with the transistors within 0.02 mV at every corner, against the specification's 15 mV.

In the pump core no lv device sees more than 1.28 V in steady operation, 1.37 V in a start-up with CLKIN2 skewed by 1 ns (at 50 uA or with the divider alone, also at ff, 1.26 V and -40 C) or 1.29 V in start-up, power-up, test restart, reset and clock loss, against 1.32 V and 1.65 V. Outside the core, three cases still exceed those limits and are open items: CLKP puts 1.322 V (1.334 V with skew) across each gate clock generator's park NMOS in steady operation at fast, a returning clock after a clock loss kicks the detector's comparator outputs below ground (1.75 V at fast), and the pull-up's delay stage reads up to 4.9 V while VIN ramps from 0, from a node between two off PMOS that the model lets drift far below ground. No junction is forward-biased by more than 0.363 V (0.323 V without skew), and no junction to the substrate is reverse-biased by more than 2.56 V, against the 12 V breakdown of the SG13G2 Process Specification, section 2.

The corners are:

.. list-table::
   :header-rows: 1
   :widths: 15 20 15 20 30

   * - Corner
     - Transistors
     - VIN
     - Temperature
     - Resistors, capacitors
   * - slow
     - ss
     - 1.14 V
     - -40 C
     - high resistance, low capacitance
   * - tt
     - typical
     - 1.20 V
     - 27 C
     - typical
   * - fast
     - ff
     - 1.26 V
     - 105 C
     - low resistance, low capacitance

The minimum and maximum cover these three corners only. The crossings of the ranges (slow and hot, fast and hot at 1.14 V, fast and cold at 1.26 V, and each transistor extreme against the opposite passives) were last run by ``make crossings`` on the circuit before its freeze, where every row held and two figures fell outside the three corners (VOUT/VIN 1.940 and a start-up of 1.13 us), and they have not been rerun on the frozen circuit.

Output noise
------------

The output noise is an estimate. ngspice has no periodic noise analysis, so the noise bench freezes each clock phase of the settled pump at 50 uA and runs .noise of VOUT about it, with the worst phase given below (noise bench, extracted core). A frozen phase holds VPUMP at noise frequencies only through a flying capacitor, so the densities below about 10 MHz leave out the pump's switched-capacitor output resistance and its noise and are not estimates of the running pump. The table therefore gives no density at 1 MHz. Only the integral from 1 kHz is an upper bound. VOUT reaches your amplifier through the photodiode's capacitance, so the table also gives the current that VOUT's noise drives through each pF of it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - slow
     - tt
     - fast
   * - VOUT density at 10 and 100 MHz (nV/rtHz)
     - 0.80, 0.13
     - 0.86, 0.14
     - 0.98, 0.18
   * - VOUT, 1 kHz to 1 GHz (uV rms, upper bound)
     - 85
     - 82
     - 84
   * - Current through each pF at 10 and 100 MHz (fA/rtHz)
     - 50, 80
     - 54, 85
     - 62, 111
   * - Current through each pF, 1 kHz to 1 GHz (nA rms)
     - 2.6
     - 2.8
     - 3.6

Typical curves
--------------

The curves below were drawn by ``make curves`` (``doc/curves.tcl``) on the circuit before its freeze, with Cf at 60 pF, the first plate drivers and no PGOOD hysteresis, and have not been redrawn since. They show the shape of each curve, and the tables above give the figures of the circuit as it is. ``make curves`` runs the load bench at six loads from 0 to 100 uA at each corner, the startup bench at tt and the pgood bench with 40 mismatch samples at each corner, all with the extracted pump core and flying capacitors and the other blocks as schematics. The efficiency is VOUT times the load current over the input power, with the test logic's share included.

.. figure:: curve_vout_load.png

   VOUT and efficiency against the load current at the three corners.

.. figure:: curve_ripple_load.png

   Filtered ripple, peak to peak, against the load current at the three corners.

.. figure:: curve_startup.png

   Start-up at tt and 50 uA, from the release of the pull-up at 100 ns and the pump enable at 120 ns. The pump_en trace carries the kick of the soft start through the 1 kohm of the bench's source.

.. figure:: curve_pgood_trip.png

   PGOOD rising trip of 40 mismatch samples at each corner, against the specification's 1.825 to 1.975 V.

Power-up, reset and clock loss
------------------------------

Hold RST_N low while VIN ramps up, and release it once VIN and both clocks are running. After RST_N rises, the logic holds the pull-up on for another 66 edges of CLKIN1 (two edges of its reset synchroniser and a 64-cycle pull), releases it, and enables the pump one cycle later. The soft start then ramps the clock drivers' rail for 0.6 to 1.1 us while the pull-up keeps VOUT near VIN, and VOUT rises to its final value within 2 us of the enable. PGOOD rises when VOUT passes about 1.90 V and falls again about 15 mV lower. The power-up of the whole macro was simulated with VIN ramping from 0 V in 1 us, the load connected and RST_N released at 1 us.

While VIN ramps, PGOOD can pulse high near 0.6 V of VIN, because the comparator starts up unbalanced. Ignore PGOOD until VIN is up. The logic is held in reset then, so the test controller ignores it too.

RST_N low parks the pump at once, whatever the clocks are doing, and the pull-up brings VOUT down to VIN over 50 to 80 ns.

A clock-loss detector watches both input clocks. When either clock stays high, low or anywhere between (mid-rail included) for 117 to 144 ns after its last edge (six to seven cycles, in the clkdet bench at the three corners, and 114 to 146 ns at the crossings of process and temperature), it resets the logic as RST_N would: the pump parks and the pull-up turns on at once, without a clock. The timing comes from a resistor and a capacitor, so it holds over process, supply and temperature. A fired reset lasts at least 27 ns even when the clocks return just as it fires (17.7 ns at ff, -40 C and 1.26 V), and about 74 to 81 ns past the clocks' return after eight missed cycles, so every flop of the logic sees it. The logic then runs its whole sequence from the pull, so the pump never restarts on a half-charged rail. A dropout of four cycles or less passes without a reset. You need not take RST_N low before the clocks stop. The detector draws 2.6 to 4.3 uA. Each clock input drives about 10 fF behind about 16 kohm in the detector, beside the control generator's input. A clock input parked near mid-rail draws up to 30 uA through the detector's input trigger for as long as it stays there, so drive both clock inputs to a logic level when your clock source is off.

The clock-loss bench of the sign-off run stops both clocks low at 50 uA with RST_N high for 4, 8, 16 and 32 cycles and for 2 us, and for 8 cycles both clocks high and CLKIN2 alone low:

.. list-table:: Clock loss at 50 uA
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - slow
     - tt
     - fast
   * - Detector output at 4 missed cycles
     - 1.14 V (no reset)
     - 1.20 V (no reset)
     - 1.26 V (no reset)
   * - Detector output at 8 missed cycles and more
     - -0.008 V (reset)
     - -0.003 V (reset)
     - -0.001 V (reset)
   * - Lowest VOUT, 8 missed cycles and more
     - 1.086 V
     - 1.154 V
     - 1.218 V
   * - Largest fall of VOUT below VIN
     - 54.2 mV
     - 46.1 mV
     - 42.1 mV
   * - Largest forward bias
     - 0.320 V
     - 0.215 V
     - 0.258 V
   * - Largest lv voltage in the pump core
     - 1.27 V
     - 1.26 V
     - 1.25 V
   * - PGOOD high again after the clocks return, 8 missed cycles and more
     - 2.73 us
     - 2.36 us
     - 2.02 us

PGOOD comes back 2.36, 2.73 and 2.02 us after the clocks return at tt, slow and fast, which is longer than the 2 us aimed at, because the reset is held about 70 ns and the logic then runs its synchroniser and its whole 64-cycle pull before the soft start. This is an open item, and so is the 1.75 V that a returning clock puts on the detector's comparators at fast.

PGOOD has no filter. Take it through a synchroniser before your own logic uses it.

Production test
---------------

The test mode measures the time from a restart of the pump to the PGOOD rise, in cycles of CLKIN1. Run it with VIN, both clocks and your load applied and RST_N high, after the power-up has finished.

1. Raise TEST. After a two-flop synchroniser the logic disables the pump, turns the pull-up on one cycle later, and holds it for 64 cycles, which brings VOUT down to VIN.
2. The logic releases the pull-up, enables the pump one cycle later and counts CLKIN1 cycles from that edge until the synchronised PGOOD is high. The two cycles of the synchroniser are taken off the count.
3. At the edge that ends the count, DONE rises and SDO gives the first bit of the result.
4. Read the ten bits of SDO on ten successive falling edges of CLKIN1, starting with the first falling edge at which DONE is high.
5. Drop TEST. DONE and SDO return low within three cycles, and the pump keeps running. Hold TEST low for at least two cycles before the next test.

::

   CLKIN1   _|~|_|~|_|~|_|~|_ ... _|~|_|~|_|~|_ ... _|~|_|~|_|~|_|~|_|~|_ ... _|~|_|~|_
   TEST     ___/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\____
   pump_en  ~~~~~~~~~~\___________________________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
   pull_en  ______________/~~~~~ 64 cycles ~~~~\__________________________________________
   VOUT     ~~~~~~~~~~~~~~~~\____________________________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
   PGOOD    ~~~~~~~~~~~~~~~~~~\___________________________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
   DONE     _________________________________________________/~~~~~~~~~~~~~~~~~~~~~~\__
   SDO      _________________________________________________X P X S X 7 X ... X 0 X___
                                                 |<- count ->|

.. list-table:: SDO frame
   :header-rows: 1
   :widths: 15 20 65

   * - Bit
     - Name
     - Meaning
   * - 1
     - pass
     - PGOOD was low at the end of the pull and rose within 73 cycles (1.46 us) of the pump enable
   * - 2
     - stuck
     - PGOOD was still high at the end of the pull
   * - 3 to 10
     - count
     - Cycles from the pump enable to the PGOOD rise, most significant bit first. A count of 255 means that PGOOD never rose.

A part passes when the pass bit is 1 and the stuck bit is 0. The pass limit of 73 cycles is the highest count characterised at any corner (66 cycles at slow) plus a guard band of 10%, rounded up. The guard band covers a cycle of count quantisation, the 2 cycles that the count may differ from the transistors' PGOOD time, and the trip's mismatch at the three characterised corners. A part with slow transistors and high-resistance, high-capacitance passives can count past 73 and read pass 0 while it meets every row. If the characterised counts move, the limit must be set again by the same rule.

The pass bit proves that the pull-up pulled VOUT below the falling trip, that the pump, the soft start and the comparator work, and that VOUT passed about 1.90 V within 1.46 us of the enable. It does not prove the 2 us start-up to within 2% of the final VOUT, the final VOUT, the ripple or the trip's accuracy, which are characterised over the corners and not screened. With the model's typical delays, a part whose start-up time constant is up to about 5 times the typical one still passes while taking up to about 2.4 us to settle. A part whose time constant is six times the slow corner's reads count 80 and fails (logic bench).

A stuck part, whose PGOOD is still high at the end of the pull, reads pass 0, stuck 1 and count 0, with DONE on the first edge after the enable. A part whose PGOOD never rises reads pass 0, stuck 0 and count 255, with DONE 257 edges after the enable. The count is for your records.

.. list-table:: Count expected at each corner, at 50 uA
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Count read from SDO
     - Restart to PGOOD on transistors
     - Model
     - Pass limit
   * - slow
     - 66
     - 65.3 cycles
     - 66.2 cycles
     - 73
   * - tt
     - 48
     - 47.8 cycles
     - 48.1 cycles
     - 73
   * - fast
     - 31
     - 30.7 cycles
     - 30.8 cycles
     - 73

The first two columns come from the testmode bench of the sign-off run, which raises TEST on a settled pump with PGOOD high, as this procedure does, and runs the whole macro through the test with the logic co-simulated. The testmode_early bench raises TEST during the start-up that follows power-up, which a tester may also do, and reads the same counts. The model column is the model bench's PGOOD time after the pump enable (1.324, 0.962 and 0.616 us at slow, tt and fast) in 20 ns cycles. A count outside these figures by more than a few cycles points at the clock, the load or the comparator. From TEST to the last SDO bit a test takes about 115 to 150 cycles at the corners above, and at most about 335 cycles (6.7 us) when PGOOD never rises.

A TEST that is held high through reset starts no test until it falls and rises again.

Integration
-----------

The pump core (curb_pump_core, 99.8 by 52.2 um) and the flying capacitors (curb_flycap, 269.5 by 269.5 um) are drawn, DRC clean and LVS matched. The other blocks are schematics with estimated wire loads. The floorplan puts the macro at about 408 by 408 um (166,000 um2), but its outline and pin positions are not fixed until the top cell is drawn.

Connect the load to VOUT only. The benches load VOUT with a current sink (a resistor in the power-up runs) and nothing else, so a capacitive load on VOUT, such as the photodiode, was not simulated. PGOOD, DONE and SDO are driven by VIN-level gates and were simulated into 5 to 50 fF. VREF feeds a comparator gate and may come from a source of up to 10 kohm.

The test logic runs on CLKIN1 at 50 MHz. It was put through the kit's stock OpenROAD flow and timed at the slow and fast Liberty corners with a 5% derate, with TEST and RST_N arriving up to 4 ns after a rising edge of CLKIN1 and DONE and SDO settling at least 2 ns before the falling edge on which the tester samples them.

How the figures were made
-------------------------

Every figure above comes from one sign-off run, ``signoff run signoff/curb.toml``, as ``bash .ci/run`` makes it in a fresh clone (report ``build/signoff/curb/report.json``), unless it names another run. Every transient steps at 200 ps. Its benches are:

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Bench
     - What it runs
   * - load
     - The analog part pre-charged near its final VOUT with 50 uA, and the routed test logic on the kit's cell models in a deck of its own at the same corner, whose powers are added
   * - skew
     - The analog part with the divider as the only load and CLKIN2 1 ns early and late
   * - startup
     - The release of the pull-up and the soft start at 50 uA
   * - startup_skew
     - The same for 2 us with CLKIN2 1 ns early and late, at 50 uA and with the divider as the only load, at each corner and at ff, 1.26 V and -40 C
   * - pgood
     - DC sweeps of the divider and comparator, up and then down, with 40 mismatch samples at each corner
   * - restart
     - A reset on a running pump at 50 uA, in either half's transfer phase
   * - hold_reset
     - A reset during the soft start's hold of the pull-up, at 100, 140 and 180 ns after the pump enable
   * - clockloss
     - Both clocks stopped low for 4, 8, 16 and 32 cycles and for 2 us with RST_N high at 50 uA, from a settled pump with the logic co-simulated in its running state, and 3 us after the clocks return; and both clocks stopped high, and CLKIN2 alone stopped low, for 8 cycles
   * - clkdet
     - The clock-loss detector alone with the logic's reset input as its load: each clock alone and both stopped low, high and at mid-rail, dropouts of 4 and 8 cycles, and returns swept across the detection time
   * - function
     - The whole macro from a VIN ramp, with the logic co-simulated
   * - testmode
     - TEST raised on a settled pump with PGOOD high, with the logic co-simulated, through the test and its SDO frame
   * - testmode_early
     - The whole macro through power-up, with TEST raised during the start-up
   * - noise, resnoise
     - .noise of VOUT about each frozen clock phase of the settled pump at 50 uA, and the resistor models against 4kT/R
   * - model, model_open
     - Block runs at 0 and 100 uA, a start-up, a pull and a comparator sweep, the model fitted and run in Icarus at 50 uA, and the transistors at 50 uA; and the open-circuit output alone
   * - logic, flow
     - The logic's Icarus testbench around the model, and the stock OpenROAD flow with timing at the slow and fast Liberty corners

In the flow bench of that run the routed test logic had 6.273 ns of setup slack and 0.060 ns of hold slack with a 5% derate and no routing violation, and the logic bench had no failure in its 168 checks around the model and 21 cases of its own. The curves come from ``make curves`` on the circuit before the freeze.
