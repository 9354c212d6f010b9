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

@@CHARACTERISTICS@@

Typical curves
--------------

@@CURVES@@

Power-up, reset and clock loss
------------------------------

Hold RST_N low while VIN ramps up, and release it once VIN and both clocks are running. After RST_N rises, the logic holds the pull-up on for 64 cycles of CLKIN1, releases it, and enables the pump one cycle later. The soft start then ramps the clock drivers' rail for 0.6 to 1.1 us while the pull-up keeps VOUT near VIN, and VOUT rises to its final value within 2 us of the enable. PGOOD rises when VOUT passes about 1.90 V. The power-up of the whole macro was simulated with VIN ramping from 0 V in 1 us, the load connected and RST_N released at 1 us.

RST_N low parks the pump at once, whatever the clocks are doing, and the pull-up brings VOUT down to VIN. Hold RST_N low from at least two clock cycles before the clocks stop until they run again. A pump that is left enabled without a clock lets VOUT droop below VIN under load, which forward-biases the wells of the transfer switches. With RST_N low and the clocks stopped for 3 us at 50 uA, VOUT stayed at 1.176 V or more with VIN at 1.20 V (run ``make clockloss``, tt, extracted core).

PGOOD has no filter. Take it through a synchroniser before your own logic uses it.

Production test
---------------

The test mode measures the time from a restart of the pump to the PGOOD rise, in cycles of CLKIN1. Run it with VIN, both clocks and your load applied and RST_N high, after the power-up has finished.

1. Raise TEST. After a two-flop synchroniser the logic disables the pump, turns the pull-up on one cycle later, and holds it for 64 cycles, which brings VOUT down to VIN.
2. The logic releases the pull-up, enables the pump one cycle later and counts CLKIN1 cycles from that edge until the synchronised PGOOD is high. The two cycles of the synchroniser are taken off the count.
3. At the edge that ends the count, DONE rises and SDO gives the first bit of the result.
4. Read the ten bits of SDO on ten successive falling edges of CLKIN1, starting with the first falling edge at which DONE is high.
5. Drop TEST. DONE and SDO return low within three cycles, and the pump keeps running.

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
     - PGOOD was low at the end of the pull and rose within 100 cycles (2 us) of the pump enable
   * - 2
     - stuck
     - PGOOD was still high at the end of the pull
   * - 3 to 10
     - count
     - Cycles from the pump enable to the PGOOD rise, most significant bit first. A count of 255 means that PGOOD never rose.

A part passes when the pass bit is 1 and the stuck bit is 0. The pass bit holds the count to the specification's 2 us start-up, and the stuck bit catches a PGOOD that cannot fall. The count is for your records.

@@COUNTS@@

A TEST that is held high through reset starts no test until it falls and rises again.

Integration
-----------

@@INTEGRATION@@

How the figures were made
-------------------------

@@PROVENANCE@@
