* the device under test as the second drive strength, teak_buffer_x4 (2 to 8 pF).
* The benches include it after benches/top/teak_buffer.spice; the x4
* configuration includes it ahead of the deck ([spice] include), and ngspice
* keeps the first definition of a subcircuit, so there dut is this one.
.subckt dut vdd vss in fb out pd
xtop vdd vss in fb out pd teak_buffer_x4
.ends dut
