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
``signoff sim`` at each crossing and keeps every log in build/crossings/. The transfer, startup
and loop benches and the three block benches simulate the extracted netlists of the drawn
blocks. The headroom bench names devices, so it runs on the schematic, whose operating point is
the extracted one under capacitance-only extraction. It was added to the target after the first
run and was run alone with ``make build/crossings/jarlin.headroom.txt``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transfer error (mV)
     - Start-up (us)
     - Phase margin, deg (crossover, MHz)
     - IBP / IBN of the reference alone (uA)
     - Open-loop gain of the amplifier alone (dB)
     - R2/R1 error of the network alone (%)
     - Smallest VDS - VDsat (mV)
   * - ss_1v71_hot
     - 0.98
     - 3.5
     - 69.8 (1.91)
     - 11.51 / 11.56
     - 83.8
     - 3e-13
     - 115
   * - ss_1v98_cold
     - 0.88
     - 3.7
     - 69.8 (2.16)
     - 8.62 / 8.69
     - 88.1
     - 4e-12
     - 255
   * - ff_1v71_hot
     - 1.06
     - 3.8
     - 68.7 (1.87)
     - 11.30 / 11.38
     - 80.4
     - 7e-12
     - 99
   * - ff_1v71_cold
     - 0.80
     - 3.8
     - 69.2 (2.02)
     - 8.24 / 8.18
     - 87.3
     - 3e-12
     - 186
   * - ss_lowrc_1v71_cold
     - 0.84
     - 3.4
     - 67.1 (2.69)
     - 10.15 / 10.02
     - 87.6
     - 3e-12
     - 201
   * - ff_highrc_1v71_hot
     - 1.23
     - 3.8
     - 71.9 (1.49)
     - 9.72 / 9.80
     - 80.4
     - 4e-12
     - 108
   * - sf_1v71_cold
     - 0.95
     - 3.8
     - 71.6 (2.05)
     - 8.29 / 8.20
     - 87.4
     - 3e-12
     - 217
   * - sf_1v71_hot
     - 0.99
     - 3.4
     - 70.3 (1.90)
     - 11.39 / 11.45
     - 84.1
     - 5e-12
     - 133
   * - fs_1v71_cold
     - 0.80
     - 3.9
     - 68.2 (2.02)
     - 8.33 / 8.26
     - 87.0
     - 3e-12
     - 173
   * - fs_1v71_hot
     - 1.37
     - 3.9
     - 68.0 (1.87)
     - 11.42 / 11.49
     - 77.8
     - 5e-12
     - 83

All 70 runs ended with exit status 0, every bench printed its figure, and every figure meets
its row's limit (transfer error at most 15 mV, start-up at most 50 us, phase margin at least
55 degrees, IBP and IBN within 5 uA to 20 uA, open-loop gain at least 66.4 dB, ratio error at
most 0.1%) and the 50 mV headroom rule. No block had to be mended.

The hot crossings at 1.71 V are the tight ones. There the smallest headroom falls to 83 mV at
fs_1v71_hot, on the output PMOS xout with OUT at the top of its swing (1.3 V), against at least
0.21 V at the three sign-off corners. This is the case that the equation (38) headroom of the
second stage was sized for: 1.71 V leaves 0.41 V across the device, and its saturation voltage
grows with temperature. The same crossing has the lowest open-loop gain, 77.8 dB, and the
largest transfer error, 1.37 mV. The device names of the other crossings' smallest margins were
not kept, because each headroom run empties the bench's run folder.
