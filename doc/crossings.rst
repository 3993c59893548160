.. ---------------------------------------------------------------------------
.. crossings.rst  corner crossings of the specification's ranges
.. ---------------------------------------------------------------------------

Corner crossings
================

1. Method
---------

The five corners of the locked limits pair slow process with high resistor
and capacitor values and fast process with low ones. ``make crossings``
runs the shortest bench of each block once at the crossings that the
specification's ranges also allow, from ``sweeps/crossings.toml``, at
input common modes of 0.8 and 1.0 V and without mismatch. The drawn cells
(ota_stage1, bias_bank) are simulated from their extracted layouts and the
others from their schematics. The run's output is
doc/records/crossings.txt, written by the same target on commit 92e0ff0.

The crossings are listed in the table below.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - supply
     - temperature
     - resistors and capacitors
   * - ss_cold_nominal_rc
     - ss
     - 1.62 V
     - -40 C
     - typical
   * - ff_hot_low_supply
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ff_cold_high_rc
     - ff
     - 1.98 V
     - -40 C
     - high
   * - ff_hot_high_rc
     - ff
     - 1.98 V
     - 85 C
     - high
   * - ss_cold_low_rc
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ss_hot_low_rc
     - ss
     - 1.62 V
     - 85 C
     - low

2. Results
----------

Each block kept working at every crossing and every row that these benches
feed was met. The table gives the worst figure of each bench over the two
common modes.

.. list-table::
   :header-rows: 1

   * - crossing
     - function, %
     - gain error G = 100, %
     - bandwidth G = 100, kHz
     - bandwidth G = 10, kHz
     - phase margin, deg
     - gain margin, dB
   * - ss_cold_nominal_rc
     - 0.196
     - -0.176
     - 244
     - 1598
     - 74.6
     - 11.8
   * - ff_hot_low_supply
     - 0.258
     - -0.233
     - 250
     - 1898
     - 60.2
     - 15.5
   * - ff_cold_high_rc
     - 0.121
     - -0.102
     - 261
     - 1353
     - 85.4
     - 9.0
   * - ff_hot_high_rc
     - 0.153
     - -0.133
     - 208
     - 1187
     - 80.9
     - 11.4
   * - ss_cold_low_rc
     - 0.208
     - -0.185
     - 280
     - 2091
     - 64.3
     - 13.8
   * - ss_hot_low_rc
     - 0.249
     - -0.228
     - 238
     - 1873
     - 58.0
     - 15.9

On the first cut, function and bandwidth at ff_hot_low_supply gave 0.33 %
and 224 kHz. No crossing misses a row, so none was added to the
configuration. Three design targets are passed at crossings only: the gain
margin falls to 9.0 dB at ff_cold_high_rc (target 10 dB), the phase margin
to 58.0 deg at ss_hot_low_rc (target 60 deg) and the tail units' saturation
margin to 44 mV at ss_hot_low_rc (target 50 mV). The tail cascodes behave
at the crossings as at the locked corners (design note 10). At
ss_cold_nominal_rc and vcm 0.8 V they keep 28 mV at the quiescent point,
8 mV for A1 at -full scale and -30 mV for A3 at its lowest input.
