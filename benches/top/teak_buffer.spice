* the device under test of every bench: the base top, teak_buffer (2 pF).
* The benches include this file first, so it stands unless a configuration
* includes another definition of dut ahead of the deck ([spice] include).
.subckt dut vdd vss in fb out pd
xtop vdd vss in fb out pd teak_buffer
.ends dut
