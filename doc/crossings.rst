Crossings
=========

The three sign-off corners pair slow silicon with cold and low supply, and fast silicon with hot
and high supply. Here we run the benches once more where the specification's ranges cross the
other way: each process corner at 1.71 V and at the other temperature end, the passives against
the transistors, and the skewed corners. The corners are in crossings/corners.toml, outside
signoff/, so CI does not run them. Resistors and capacitors are typical unless the corner names
them, and VREF is 0.9 V everywhere.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_1v71_hot
     - ss
     - 1.71 V
     - 85 C
     - typical
   * - ss_1v98_cold
     - ss
     - 1.98 V
     - -40 C
     - typical
   * - ff_1v71_hot
     - ff
     - 1.71 V
     - 85 C
     - typical
   * - ff_1v71_cold
     - ff
     - 1.71 V
     - -40 C
     - typical
   * - ss_lowrc_1v71_cold
     - ss
     - 1.71 V
     - -40 C
     - low
   * - ff_highrc_1v71_hot
     - ff
     - 1.71 V
     - 85 C
     - high
   * - sf_1v71_cold, sf_1v71_hot
     - sf
     - 1.71 V
     - -40 C, 85 C
     - typical
   * - fs_1v71_cold, fs_1v71_hot
     - fs
     - 1.71 V
     - -40 C, 85 C
     - typical

Results
-------

Every figure below comes from one run of ``make -j6 crossings``, which runs each bench through
``signoff sim`` at each crossing and keeps every log in build/crossings/. The transfer, startup,
loop and hd3 benches and the three block benches simulate the extracted netlists of the drawn
blocks, the network with its wire resistance and the other two with capacitance only. The
headroom bench names devices, so it runs on the schematic, whose operating point is the
extracted one for the amplifier and the reference.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transfer error (mV)
     - Start-up (us)
     - Phase margin, deg (crossover, MHz)
     - HD3 / HD2 / THD at 50 kHz, 0.8 Vpp (dBc)
     - IBP / IBN of the reference alone (uA)
     - Open-loop gain of the amplifier alone (dB)
     - R2/R1 error of the network alone (%)
     - Smallest VDS - VDsat (mV)
   * - ss_1v71_hot
     - 0.97
     - 3.5
     - 69.5 (1.91)
     - -79.8 / -89.6 / -78.1
     - 11.51 / 11.56
     - 83.8
     - 0.00046
     - 115
   * - ss_1v98_cold
     - 0.87
     - 3.7
     - 69.6 (2.16)
     - -94.8 / -78.4 / -78.3
     - 8.62 / 8.69
     - 88.1
     - 0.00049
     - 255
   * - ff_1v71_hot
     - 1.05
     - 3.4
     - 68.5 (1.87)
     - -77.4 / -80.2 / -74.6
     - 11.30 / 11.38
     - 80.4
     - 0.00045
     - 99
   * - ff_1v71_cold
     - 0.80
     - 3.8
     - 68.9 (2.02)
     - -85.0 / -80.3 / -78.9
     - 8.24 / 8.18
     - 87.3
     - 0.00048
     - 186
   * - ss_lowrc_1v71_cold
     - 0.83
     - 3.4
     - 66.8 (2.69)
     - -88.9 / -85.4 / -83.5
     - 10.15 / 10.02
     - 87.6
     - 0.00057
     - 201
   * - ff_highrc_1v71_hot
     - 1.22
     - 3.8
     - 71.7 (1.49)
     - -76.2 / -78.7 / -73.4
     - 9.72 / 9.80
     - 80.4
     - 0.00040
     - 108
   * - sf_1v71_cold
     - 0.95
     - 3.8
     - 71.3 (2.05)
     - -87.1 / -81.1 / -80.0
     - 8.29 / 8.20
     - 87.4
     - 0.00048
     - 217
   * - sf_1v71_hot
     - 0.98
     - 3.4
     - 70.1 (1.90)
     - -80.4 / -89.5 / -78.8
     - 11.39 / 11.45
     - 84.1
     - 0.00046
     - 133
   * - fs_1v71_cold
     - 0.79
     - 3.9
     - 68.0 (2.02)
     - -84.2 / -80.2 / -78.5
     - 8.33 / 8.26
     - 87.0
     - 0.00048
     - 173
   * - fs_1v71_hot
     - 1.37
     - 3.9
     - 67.8 (1.87)
     - -75.8 / -74.1 / -71.3
     - 11.42 / 11.49
     - 77.8
     - 0.00046
     - 83

All 80 runs ended with exit status 0, every bench printed its figure, and every figure meets
its row's limit (transfer error at most 15 mV, start-up at most 50 us, phase margin at least
55 degrees, HD3 at most -60 dBc, IBP and IBN within 5 uA to 20 uA, open-loop gain at least
66.4 dB, ratio error at most 0.1%) and the 50 mV headroom rule. HD3 also meets the stretch goal
of -70 dBc at every crossing. No block had to be mended.

The hot crossings at 1.71 V are the tight ones. There the smallest headroom falls to 83 mV at
fs_1v71_hot, on the output PMOS xout with OUT at the top of its swing (1.3 V), against at least
0.21 V at the three sign-off corners. This is the case that the equation (38) headroom of the
second stage was sized for: 1.71 V leaves 0.41 V across the device, and its saturation voltage
grows with temperature. The same crossing has the lowest open-loop gain, 77.8 dB, the largest
transfer error, 1.37 mV, and the worst distortion: HD3 of -75.8 dBc and THD of -71.3 dBc,
against -87.7 dBc and -78.2 dBc at tt. Its HD2 (-74.1 dBc) lies above its HD3, as at six of the ten
crossings and at tt. The other hot crossings at 1.71 V follow it at -76.2 dBc to
-80.4 dBc. The device names of the other crossings' smallest margins were not kept, because
each headroom run empties the bench's run folder.
