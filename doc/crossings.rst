Recorded runs
=============

Three runs are too long for CI and are made once, by a make target each, when the circuits
have settled. Each target builds a scratch configuration in ``build/records``, runs
``signoff sim`` on it and writes its section of this file from the run's tables, failures
included. The sections are generated, so a change belongs in ``scripts/records.py``.

Gain over the trim codes
------------------------

The gain bench is run with the trim search skipped, at each trim code in turn (``python3
-m rocvga.trim benches/gain.sp --post law --code N``), so that the movement of the gain
window with the code can be seen at each corner. Because the gain is the ratio iexp / I0,
the code should move the curve along vc but not its level, and this record shows how far
the lowest gain moves with the code (Design review, finding 1). The span, lowest gain and
highest gain are those of the gain bench's rows gain_span, gain_low and gain_high.

Made by ``make codes``, which ran codes 0 to 15 at tt, slow_cold, slow_hot, fast_cold,
slow_hot_high. The figures come from the schematic netlist. The sign-off tool labels a run
schematic while any of its cells is, and the converter cell is simulated from the
extracted layout.

Over the codes, at each corner (dB):

.. list-table::
   :header-rows: 1

   * - corner
     - lowest gain
     - its movement
     - least highest gain
     - least span
   * - tt
     - -3.38 to -1.80
     - 1.57
     - 17.92
     - 19.93
   * - slow_cold
     - -3.28 to -1.28
     - 2.00
     - 15.58
     - 16.86
   * - slow_hot
     - -3.48 to -2.07
     - 1.41
     - 14.14
     - 16.21
   * - fast_cold
     - -3.21 to -1.28
     - 1.93
     - 17.78
     - 19.32
   * - slow_hot_high
     - -3.45 to -2.01
     - 1.43
     - 17.10
     - 19.11

At tt (dB):

.. list-table::
   :header-rows: 1

   * - code
     - lowest gain
     - highest gain
     - span
   * - 0
     - -3.38
     - 17.92
     - 21.30
   * - 1
     - -3.23
     - 17.99
     - 21.23
   * - 2
     - -3.10
     - 18.05
     - 21.15
   * - 3
     - -2.97
     - 18.08
     - 21.06
   * - 4
     - -2.86
     - 18.11
     - 20.97
   * - 5
     - -2.74
     - 18.13
     - 20.87
   * - 6
     - -2.63
     - 18.15
     - 20.78
   * - 7
     - -2.53
     - 18.16
     - 20.68
   * - 8
     - -2.43
     - 18.16
     - 20.59
   * - 9
     - -2.33
     - 18.16
     - 20.49
   * - 10
     - -2.23
     - 18.16
     - 20.40
   * - 11
     - -2.14
     - 18.16
     - 20.30
   * - 12
     - -2.05
     - 18.16
     - 20.21
   * - 13
     - -1.97
     - 18.15
     - 20.12
   * - 14
     - -1.89
     - 18.14
     - 20.03
   * - 15
     - -1.80
     - 18.12
     - 19.93

At slow_cold (dB):

.. list-table::
   :header-rows: 1

   * - code
     - lowest gain
     - highest gain
     - span
   * - 0
     - -3.28
     - 17.90
     - 21.18
   * - 1
     - -3.09
     - 17.97
     - 21.06
   * - 2
     - -2.92
     - 18.01
     - 20.93
   * - 3
     - -2.76
     - 18.05
     - 20.80
   * - 4
     - -2.60
     - 18.07
     - 20.67
   * - 5
     - -2.45
     - 18.09
     - 20.54
   * - 6
     - -2.31
     - 18.10
     - 20.41
   * - 7
     - -2.18
     - 18.10
     - 20.28
   * - 8
     - -2.05
     - 18.10
     - 20.15
   * - 9
     - -1.93
     - 18.10
     - 20.03
   * - 10
     - -1.81
     - 17.67
     - 19.48
   * - 11
     - -1.69
     - 17.20
     - 18.89
   * - 12
     - -1.58
     - 16.75
     - 18.34
   * - 13
     - -1.48
     - 16.34
     - 17.82
   * - 14
     - -1.38
     - 15.95
     - 17.33
   * - 15
     - -1.28
     - 15.58
     - 16.86

At slow_hot (dB):

.. list-table::
   :header-rows: 1

   * - code
     - lowest gain
     - highest gain
     - span
   * - 0
     - -3.48
     - 17.97
     - 21.45
   * - 1
     - -3.35
     - 18.05
     - 21.40
   * - 2
     - -3.23
     - 18.10
     - 21.32
   * - 3
     - -3.12
     - 18.13
     - 21.25
   * - 4
     - -3.01
     - 18.15
     - 21.16
   * - 5
     - -2.91
     - 18.15
     - 21.06
   * - 6
     - -2.81
     - 18.16
     - 20.98
   * - 7
     - -2.72
     - 18.08
     - 20.80
   * - 8
     - -2.63
     - 17.45
     - 20.07
   * - 9
     - -2.54
     - 16.86
     - 19.41
   * - 10
     - -2.46
     - 16.33
     - 18.79
   * - 11
     - -2.38
     - 15.83
     - 18.21
   * - 12
     - -2.30
     - 15.37
     - 17.66
   * - 13
     - -2.22
     - 14.93
     - 17.15
   * - 14
     - -2.14
     - 14.52
     - 16.67
   * - 15
     - -2.07
     - 14.14
     - 16.21

At fast_cold (dB):

.. list-table::
   :header-rows: 1

   * - code
     - lowest gain
     - highest gain
     - span
   * - 0
     - -3.21
     - 17.78
     - 20.99
   * - 1
     - -3.03
     - 17.85
     - 20.88
   * - 2
     - -2.87
     - 17.91
     - 20.78
   * - 3
     - -2.71
     - 17.95
     - 20.66
   * - 4
     - -2.56
     - 17.98
     - 20.54
   * - 5
     - -2.42
     - 18.01
     - 20.42
   * - 6
     - -2.28
     - 18.02
     - 20.30
   * - 7
     - -2.15
     - 18.04
     - 20.19
   * - 8
     - -2.03
     - 18.05
     - 20.07
   * - 9
     - -1.91
     - 18.05
     - 19.96
   * - 10
     - -1.79
     - 18.06
     - 19.85
   * - 11
     - -1.68
     - 18.06
     - 19.74
   * - 12
     - -1.58
     - 18.05
     - 19.63
   * - 13
     - -1.47
     - 18.05
     - 19.52
   * - 14
     - -1.37
     - 18.05
     - 19.42
   * - 15
     - -1.28
     - 18.04
     - 19.32

At slow_hot_high (dB):

.. list-table::
   :header-rows: 1

   * - code
     - lowest gain
     - highest gain
     - span
   * - 0
     - -3.45
     - 17.90
     - 21.35
   * - 1
     - -3.31
     - 17.99
     - 21.30
   * - 2
     - -3.19
     - 18.05
     - 21.23
   * - 3
     - -3.07
     - 18.08
     - 21.15
   * - 4
     - -2.97
     - 18.11
     - 21.07
   * - 5
     - -2.86
     - 18.12
     - 20.98
   * - 6
     - -2.77
     - 18.13
     - 20.90
   * - 7
     - -2.67
     - 18.14
     - 20.81
   * - 8
     - -2.58
     - 18.13
     - 20.70
   * - 9
     - -2.49
     - 17.93
     - 20.42
   * - 10
     - -2.40
     - 17.86
     - 20.27
   * - 11
     - -2.32
     - 17.82
     - 20.14
   * - 12
     - -2.24
     - 17.78
     - 20.02
   * - 13
     - -2.16
     - 17.21
     - 19.37
   * - 14
     - -2.09
     - 17.61
     - 19.70
   * - 15
     - -2.01
     - 17.10
     - 19.11

Crossings of the ranges
-----------------------

Each block's shortest bench is run once at the crossings of the specification's ranges of
process, supply, temperature and input common mode, beyond the corners of the locked
limits. The crossings are corners added to a scratch copy of the limits, and the HBT
models follow the transistors. The benches set vin_cm in the deck, and a corner's
parameter does not reach a command bench's own .param, so the common-mode crossings run
copies of the decks without that line. Each crossing is a run of its own, so each verdict
below is the one that signoff gave at that crossing. Rows with mismatch samples are left
out.

Made by ``make crossings``.

.. list-table::
   :header-rows: 1

   * - bench
     - block
   * - converter
     - converter
   * - gaincell
     - gain cell
   * - ac
     - output stage
   * - loop
     - output stage
   * - startup
     - bias and whole core
   * - offset_loop_block
     - offset loop
   * - offset
     - whole core
   * - saturation
     - converter

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - vdd (V)
     - temp (C)
     - passives
     - vin_cm (V)
   * - slow_cold_high
     - ss
     - 3.6
     - -40
     - wcs
     - 1.3
   * - fast_hot_low
     - ff
     - 3.0
     - 85
     - bcs
     - 1.3
   * - sf_typical
     - sf
     - 3.3
     - 27
     - typical
     - 1.3
   * - fs_typical
     - fs
     - 3.3
     - 27
     - typical
     - 1.3
   * - sf_hot_low
     - sf
     - 3.0
     - 85
     - typical
     - 1.3
   * - fs_hot_low
     - fs
     - 3.0
     - 85
     - typical
     - 1.3
   * - slow_fast_passives
     - ss
     - 3.0
     - 85
     - bcs
     - 1.3
   * - fast_slow_passives
     - ff
     - 3.6
     - -40
     - wcs
     - 1.3
   * - slow_cold_cm_low
     - ss
     - 3.0
     - -40
     - wcs
     - 1.2
   * - slow_cold_cm_high
     - ss
     - 3.0
     - -40
     - wcs
     - 1.4
   * - fast_cold_cm_low
     - ff
     - 3.6
     - -40
     - bcs
     - 1.2
   * - fast_cold_cm_high
     - ff
     - 3.6
     - -40
     - bcs
     - 1.4

At slow_cold_high:

.. list-table::
   :header-rows: 1
   :widths: 12 22 18 16 32

   * - bench
     - row
     - limit
     - figure
     - verdict
   * - converter
     - converter_range
     - at least 15
     - 20.247 dB
     - met on the schematic
   * - ac
     - bandwidth
     - at least 25
     - 38.018 MHz
     - met on the schematic
   * - loop
     - pm_diff
     - at least 55
     - 75.228 deg
     - met on the schematic
   * - loop
     - pm_cm
     - at least 55
     - 69.828 deg
     - met on the schematic
   * - startup
     - startup
     - at most 20
     - 4.8019 us
     - met on the schematic
   * - converter
     - converter_vy
     - at most 10
     - 1.9359 mV
     - met on the schematic
   * - gaincell
     - gaincell_gm
     - at least 0.9, at most 1.1
     - 0.99427
     - met on the schematic
   * - offset
     - offset
     - at most 20
     - 1.1238 mV
     - met on the schematic
   * - offset_loop_block
     - offset_injector_range
     - at least 7
     - 9.9207 uA
     - met on the schematic
   * - loop
     - pm_converter
     - at least 55
     - 71.083 deg
     - met on the schematic
   * - saturation
     - converter_saturation
     - at least 0
     - 0.05644 V
     - met on the schematic
   * - loop
     - pm_offset
     - at least 55
     - 85.01 deg
     - met on the schematic
   * - startup
     - powerup_code
     - at most 0
     - 0
     - met on the schematic

At fast_hot_low:

.. list-table::
   :header-rows: 1
   :widths: 12 22 18 16 32

   * - bench
     - row
     - limit
     - figure
     - verdict
   * - converter
     - converter_range
     - at least 15
     - 19.346 dB
     - met on the schematic
   * - ac
     - bandwidth
     - at least 25
     - 41.531 MHz
     - met on the schematic
   * - loop
     - pm_diff
     - at least 55
     - 72.245 deg
     - met on the schematic
   * - loop
     - pm_cm
     - at least 55
     - 68.518 deg
     - met on the schematic
   * - startup
     - startup
     - at most 20
     - 4.7166 us
     - met on the schematic
   * - converter
     - converter_vy
     - at most 10
     - 1.9311 mV
     - met on the schematic
   * - gaincell
     - gaincell_gm
     - at least 0.9, at most 1.1
     - 0.99106
     - met on the schematic
   * - offset
     - offset
     - at most 20
     - 0.74221 mV
     - met on the schematic
   * - offset_loop_block
     - offset_injector_range
     - at least 7
     - 9.7964 uA
     - met on the schematic
   * - loop
     - pm_converter
     - at least 55
     - 60.392 deg
     - met on the schematic
   * - saturation
     - converter_saturation
     - at least 0
     - 0.02796 V
     - met on the schematic
   * - loop
     - pm_offset
     - at least 55
     - 85.442 deg
     - met on the schematic
   * - startup
     - powerup_code
     - at most 0
     - 0
     - met on the schematic

At sf_typical:

.. list-table::
   :header-rows: 1
   :widths: 12 22 18 16 32

   * - bench
     - row
     - limit
     - figure
     - verdict
   * - converter
     - converter_range
     - at least 15
     - 19.554 dB
     - met on the schematic
   * - ac
     - bandwidth
     - at least 25
     - 39.419 MHz
     - met on the schematic
   * - loop
     - pm_diff
     - at least 55
     - 74.135 deg
     - met on the schematic
   * - loop
     - pm_cm
     - at least 55
     - 69.261 deg
     - met on the schematic
   * - startup
     - startup
     - at most 20
     - 4.8729 us
     - met on the schematic
   * - converter
     - converter_vy
     - at most 10
     - 1.8849 mV
     - met on the schematic
   * - gaincell
     - gaincell_gm
     - at least 0.9, at most 1.1
     - 0.99302
     - met on the schematic
   * - offset
     - offset
     - at most 20
     - 0.9765 mV
     - met on the schematic
   * - offset_loop_block
     - offset_injector_range
     - at least 7
     - 9.8197 uA
     - met on the schematic
   * - loop
     - pm_converter
     - at least 55
     - 66.976 deg
     - met on the schematic
   * - saturation
     - converter_saturation
     - at least 0
     - 0.05349 V
     - met on the schematic
   * - loop
     - pm_offset
     - at least 55
     - 85.23 deg
     - met on the schematic
   * - startup
     - powerup_code
     - at most 0
     - 0
     - met on the schematic

At fs_typical:

.. list-table::
   :header-rows: 1
   :widths: 12 22 18 16 32

   * - bench
     - row
     - limit
     - figure
     - verdict
   * - converter
     - converter_range
     - at least 15
     - 19.741 dB
     - met on the schematic
   * - ac
     - bandwidth
     - at least 25
     - 40.699 MHz
     - met on the schematic
   * - loop
     - pm_diff
     - at least 55
     - 73.957 deg
     - met on the schematic
   * - loop
     - pm_cm
     - at least 55
     - 69.407 deg
     - met on the schematic
   * - startup
     - startup
     - at most 20
     - 4.7194 us
     - met on the schematic
   * - converter
     - converter_vy
     - at most 10
     - 1.9232 mV
     - met on the schematic
   * - gaincell
     - gaincell_gm
     - at least 0.9, at most 1.1
     - 0.99346
     - met on the schematic
   * - offset
     - offset
     - at most 20
     - 0.85041 mV
     - met on the schematic
   * - offset_loop_block
     - offset_injector_range
     - at least 7
     - 9.9291 uA
     - met on the schematic
   * - loop
     - pm_converter
     - at least 55
     - 66.506 deg
     - met on the schematic
   * - saturation
     - converter_saturation
     - at least 0
     - 0.05086 V
     - met on the schematic
   * - loop
     - pm_offset
     - at least 55
     - 85.173 deg
     - met on the schematic
   * - startup
     - powerup_code
     - at most 0
     - 0
     - met on the schematic

At sf_hot_low:

.. list-table::
   :header-rows: 1
   :widths: 12 22 18 16 32

   * - bench
     - row
     - limit
     - figure
     - verdict
   * - converter
     - converter_range
     - at least 15
     - 19.081 dB
     - met on the schematic
   * - ac
     - bandwidth
     - at least 25
     - 35.902 MHz
     - met on the schematic
   * - loop
     - pm_diff
     - at least 55
     - 74.004 deg
     - met on the schematic
   * - loop
     - pm_cm
     - at least 55
     - 69.623 deg
     - met on the schematic
   * - startup
     - startup
     - at most 20
     - 5.0446 us
     - met on the schematic
   * - converter
     - converter_vy
     - at most 10
     - 1.9215 mV
     - met on the schematic
   * - gaincell
     - gaincell_gm
     - at least 0.9, at most 1.1
     - 0.9909
     - met on the schematic
   * - offset
     - offset
     - at most 20
     - 0.66028 mV
     - met on the schematic
   * - offset_loop_block
     - offset_injector_range
     - at least 7
     - 9.2766 uA
     - met on the schematic
   * - loop
     - pm_converter
     - at least 55
     - 65.748 deg
     - met on the schematic
   * - saturation
     - converter_saturation
     - at least 0
     - 0.04538 V
     - met on the schematic
   * - loop
     - pm_offset
     - at least 55
     - 85.453 deg
     - met on the schematic
   * - startup
     - powerup_code
     - at most 0
     - 0
     - met on the schematic

At fs_hot_low:

.. list-table::
   :header-rows: 1
   :widths: 12 22 18 16 32

   * - bench
     - row
     - limit
     - figure
     - verdict
   * - converter
     - converter_range
     - at least 15
     - 19.251 dB
     - met on the schematic
   * - ac
     - bandwidth
     - at least 25
     - 37.29 MHz
     - met on the schematic
   * - loop
     - pm_diff
     - at least 55
     - 73.828 deg
     - met on the schematic
   * - loop
     - pm_cm
     - at least 55
     - 69.775 deg
     - met on the schematic
   * - startup
     - startup
     - at most 20
     - 4.8185 us
     - met on the schematic
   * - converter
     - converter_vy
     - at most 10
     - 1.9625 mV
     - met on the schematic
   * - gaincell
     - gaincell_gm
     - at least 0.9, at most 1.1
     - 0.99196
     - met on the schematic
   * - offset
     - offset
     - at most 20
     - 0.52115 mV
     - met on the schematic
   * - offset_loop_block
     - offset_injector_range
     - at least 7
     - 9.5111 uA
     - met on the schematic
   * - loop
     - pm_converter
     - at least 55
     - 65.302 deg
     - met on the schematic
   * - saturation
     - converter_saturation
     - at least 0
     - 0.04759 V
     - met on the schematic
   * - loop
     - pm_offset
     - at least 55
     - 85.39 deg
     - met on the schematic
   * - startup
     - powerup_code
     - at most 0
     - 0
     - met on the schematic

At slow_fast_passives:

.. list-table::
   :header-rows: 1
   :widths: 12 22 18 16 32

   * - bench
     - row
     - limit
     - figure
     - verdict
   * - converter
     - converter_range
     - at least 15
     - 18.998 dB
     - met on the schematic
   * - ac
     - bandwidth
     - at least 25
     - 38.44 MHz
     - met on the schematic
   * - loop
     - pm_diff
     - at least 55
     - 72.298 deg
     - met on the schematic
   * - loop
     - pm_cm
     - at least 55
     - 69.207 deg
     - met on the schematic
   * - startup
     - startup
     - at most 20
     - 5.1046 us
     - met on the schematic
   * - converter
     - converter_vy
     - at most 10
     - 1.9532 mV
     - met on the schematic
   * - gaincell
     - gaincell_gm
     - at least 0.9, at most 1.1
     - 0.99219
     - met on the schematic
   * - offset
     - offset
     - at most 20
     - 0.43331 mV
     - met on the schematic
   * - offset_loop_block
     - offset_injector_range
     - at least 7
     - 9.3751 uA
     - met on the schematic
   * - loop
     - pm_converter
     - at least 55
     - 61.284 deg
     - met on the schematic
   * - saturation
     - converter_saturation
     - at least 0
     - 0.02118 V
     - met on the schematic
   * - loop
     - pm_offset
     - at least 55
     - 85.584 deg
     - met on the schematic
   * - startup
     - powerup_code
     - at most 0
     - 0
     - met on the schematic

At fast_slow_passives:

.. list-table::
   :header-rows: 1
   :widths: 12 22 18 16 32

   * - bench
     - row
     - limit
     - figure
     - verdict
   * - converter
     - converter_range
     - at least 15
     - 20.664 dB
     - met on the schematic
   * - ac
     - bandwidth
     - at least 25
     - 39.575 MHz
     - met on the schematic
   * - loop
     - pm_diff
     - at least 55
     - 75.137 deg
     - met on the schematic
   * - loop
     - pm_cm
     - at least 55
     - 69.052 deg
     - met on the schematic
   * - startup
     - startup
     - at most 20
     - 4.6368 us
     - met on the schematic
   * - converter
     - converter_vy
     - at most 10
     - 1.9044 mV
     - met on the schematic
   * - gaincell
     - gaincell_gm
     - at least 0.9, at most 1.1
     - 0.99406
     - met on the schematic
   * - offset
     - offset
     - at most 20
     - 1.4309 mV
     - met on the schematic
   * - offset_loop_block
     - offset_injector_range
     - at least 7
     - 10.019 uA
     - met on the schematic
   * - loop
     - pm_converter
     - at least 55
     - 68.335 deg
     - met on the schematic
   * - saturation
     - converter_saturation
     - at least 0
     - 0.05223 V
     - met on the schematic
   * - loop
     - pm_offset
     - at least 55
     - 84.884 deg
     - met on the schematic
   * - startup
     - powerup_code
     - at most 0
     - 0
     - met on the schematic

At slow_cold_cm_low:

.. list-table::
   :header-rows: 1
   :widths: 12 22 18 16 32

   * - bench
     - row
     - limit
     - figure
     - verdict
   * - converter
     - converter_range
     - at least 15
     - 20.262 dB
     - met on the schematic
   * - ac
     - bandwidth
     - at least 25
     - 37.711 MHz
     - met on the schematic
   * - loop
     - pm_diff
     - at least 55
     - 75.253 deg
     - met on the schematic
   * - loop
     - pm_cm
     - at least 55
     - 69.805 deg
     - met on the schematic
   * - startup
     - startup
     - at most 20
     - 4.8537 us
     - met on the schematic
   * - converter
     - converter_vy
     - at most 10
     - 1.9457 mV
     - met on the schematic
   * - gaincell
     - gaincell_gm
     - at least 0.9, at most 1.1
     - 0.99352
     - met on the schematic
   * - offset
     - offset
     - at most 20
     - 0.47369 mV
     - met on the schematic
   * - offset_loop_block
     - offset_injector_range
     - at least 7
     - 8.912 uA
     - met on the schematic
   * - loop
     - pm_converter
     - at least 55
     - 72.936 deg
     - met on the schematic
   * - saturation
     - converter_saturation
     - at least 0
     - 0.05525 V
     - met on the schematic
   * - loop
     - pm_offset
     - at least 55
     - 85.109 deg
     - met on the schematic
   * - startup
     - powerup_code
     - at most 0
     - 0
     - met on the schematic

At slow_cold_cm_high:

.. list-table::
   :header-rows: 1
   :widths: 12 22 18 16 32

   * - bench
     - row
     - limit
     - figure
     - verdict
   * - converter
     - converter_range
     - at least 15
     - 20.262 dB
     - met on the schematic
   * - ac
     - bandwidth
     - at least 25
     - 37.702 MHz
     - met on the schematic
   * - loop
     - pm_diff
     - at least 55
     - 75.253 deg
     - met on the schematic
   * - loop
     - pm_cm
     - at least 55
     - 69.856 deg
     - met on the schematic
   * - startup
     - startup
     - at most 20
     - 4.8537 us
     - met on the schematic
   * - converter
     - converter_vy
     - at most 10
     - 1.9457 mV
     - met on the schematic
   * - gaincell
     - gaincell_gm
     - at least 0.9, at most 1.1
     - 0.99343
     - met on the schematic
   * - offset
     - offset
     - at most 20
     - 0.47369 mV
     - met on the schematic
   * - offset_loop_block
     - offset_injector_range
     - at least 7
     - 8.912 uA
     - met on the schematic
   * - loop
     - pm_converter
     - at least 55
     - 72.936 deg
     - met on the schematic
   * - saturation
     - converter_saturation
     - at least 0
     - 0.05525 V
     - met on the schematic
   * - loop
     - pm_offset
     - at least 55
     - 85.109 deg
     - met on the schematic
   * - startup
     - powerup_code
     - at most 0
     - 0
     - met on the schematic

At fast_cold_cm_low:

.. list-table::
   :header-rows: 1
   :widths: 12 22 18 16 32

   * - bench
     - row
     - limit
     - figure
     - verdict
   * - converter
     - converter_range
     - at least 15
     - 20.664 dB
     - met on the schematic
   * - ac
     - bandwidth
     - at least 25
     - 51.025 MHz
     - met on the schematic
   * - loop
     - pm_diff
     - at least 55
     - 72.719 deg
     - met on the schematic
   * - loop
     - pm_cm
     - at least 55
     - 67.338 deg
     - met on the schematic
   * - startup
     - startup
     - at most 20
     - 4.5669 us
     - met on the schematic
   * - converter
     - converter_vy
     - at most 10
     - 1.9049 mV
     - met on the schematic
   * - gaincell
     - gaincell_gm
     - at least 0.9, at most 1.1
     - 0.99404
     - met on the schematic
   * - offset
     - offset
     - at most 20
     - 1.4265 mV
     - met on the schematic
   * - offset_loop_block
     - offset_injector_range
     - at least 7
     - 10.075 uA
     - met on the schematic
   * - loop
     - pm_converter
     - at least 55
     - 62.59 deg
     - met on the schematic
   * - saturation
     - converter_saturation
     - at least 0
     - 0.05223 V
     - met on the schematic
   * - loop
     - pm_offset
     - at least 55
     - 85 deg
     - met on the schematic
   * - startup
     - powerup_code
     - at most 0
     - 0
     - met on the schematic

At fast_cold_cm_high:

.. list-table::
   :header-rows: 1
   :widths: 12 22 18 16 32

   * - bench
     - row
     - limit
     - figure
     - verdict
   * - converter
     - converter_range
     - at least 15
     - 20.664 dB
     - met on the schematic
   * - ac
     - bandwidth
     - at least 25
     - 51.02 MHz
     - met on the schematic
   * - loop
     - pm_diff
     - at least 55
     - 72.719 deg
     - met on the schematic
   * - loop
     - pm_cm
     - at least 55
     - 67.385 deg
     - met on the schematic
   * - startup
     - startup
     - at most 20
     - 4.5669 us
     - met on the schematic
   * - converter
     - converter_vy
     - at most 10
     - 1.9049 mV
     - met on the schematic
   * - gaincell
     - gaincell_gm
     - at least 0.9, at most 1.1
     - 0.99428
     - met on the schematic
   * - offset
     - offset
     - at most 20
     - 1.4265 mV
     - met on the schematic
   * - offset_loop_block
     - offset_injector_range
     - at least 7
     - 10.075 uA
     - met on the schematic
   * - loop
     - pm_converter
     - at least 55
     - 62.59 deg
     - met on the schematic
   * - saturation
     - converter_saturation
     - at least 0
     - 0.05223 V
     - met on the schematic
   * - loop
     - pm_offset
     - at least 55
     - 85 deg
     - met on the schematic
   * - startup
     - powerup_code
     - at most 0
     - 0
     - met on the schematic

Loop margins over process, supply and temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench alone is run at every process at both ends of supply and temperature, with
the passives at their worst case at ss, at their best case at ff and typical otherwise,
the HBT models following the transistors. Each point is a run of its own, with signoff's
verdict on the four loop rows. The second table names the loop with the least margin of
each kind (in degrees, with its crossover) and every current clamp that the bench found
open, with its peak loop gain.

Margins (deg):

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - vdd (V)
     - temp (C)
     - passives
     - pm_diff
     - pm_cm
     - pm_offset
     - pm_converter
     - verdict
   * - loop_tt_low_cold
     - tt
     - 3.0
     - -40
     - typical
     - 74.144
     - 68.832
     - 85.097
     - 67.624
     - met on the schematic
   * - loop_tt_low_hot
     - tt
     - 3.0
     - 85
     - typical
     - 73.911
     - 69.853
     - 85.421
     - 65.531
     - met on the schematic
   * - loop_tt_high_cold
     - tt
     - 3.6
     - -40
     - typical
     - 74.166
     - 68.798
     - 84.997
     - 68.14
     - met on the schematic
   * - loop_tt_high_hot
     - tt
     - 3.6
     - 85
     - typical
     - 73.938
     - 69.858
     - 85.312
     - 65.924
     - met on the schematic
   * - loop_ss_low_cold
     - ss
     - 3.0
     - -40
     - wcs
     - 75.253
     - 69.832
     - 85.109
     - 72.936
     - met on the schematic
   * - loop_ss_low_hot
     - ss
     - 3.0
     - 85
     - wcs
     - 75.183
     - 70.796
     - 85.421
     - 70.336
     - met on the schematic
   * - loop_ss_high_cold
     - ss
     - 3.6
     - -40
     - wcs
     - 75.228
     - 69.828
     - 85.01
     - 71.083
     - met on the schematic
   * - loop_ss_high_hot
     - ss
     - 3.6
     - 85
     - wcs
     - 75.134
     - 70.791
     - 85.309
     - 70.772
     - met on the schematic
   * - loop_ff_low_cold
     - ff
     - 3.0
     - -40
     - bcs
     - 72.646
     - 67.404
     - 85.095
     - 62.084
     - met on the schematic
   * - loop_ff_low_hot
     - ff
     - 3.0
     - 85
     - bcs
     - 72.245
     - 68.518
     - 85.442
     - 60.392
     - met on the schematic
   * - loop_ff_high_cold
     - ff
     - 3.6
     - -40
     - bcs
     - 72.719
     - 67.364
     - 85
     - 62.59
     - met on the schematic
   * - loop_ff_high_hot
     - ff
     - 3.6
     - 85
     - bcs
     - 72.325
     - 68.511
     - 85.335
     - 60.852
     - met on the schematic
   * - loop_sf_low_cold
     - sf
     - 3.0
     - -40
     - typical
     - 74.24
     - 68.589
     - 85.127
     - 67.849
     - met on the schematic
   * - loop_sf_low_hot
     - sf
     - 3.0
     - 85
     - typical
     - 74.004
     - 69.623
     - 85.453
     - 65.748
     - met on the schematic
   * - loop_sf_high_cold
     - sf
     - 3.6
     - -40
     - typical
     - 74.259
     - 68.549
     - 85.027
     - 68.302
     - met on the schematic
   * - loop_sf_high_hot
     - sf
     - 3.6
     - 85
     - typical
     - 74.028
     - 69.618
     - 85.343
     - 66.144
     - met on the schematic
   * - loop_fs_low_cold
     - fs
     - 3.0
     - -40
     - typical
     - 74.055
     - 68.727
     - 85.067
     - 67.379
     - met on the schematic
   * - loop_fs_low_hot
     - fs
     - 3.0
     - 85
     - typical
     - 73.828
     - 69.775
     - 85.39
     - 65.302
     - met on the schematic
   * - loop_fs_high_cold
     - fs
     - 3.6
     - -40
     - typical
     - 74.078
     - 68.707
     - 84.968
     - 67.961
     - met on the schematic
   * - loop_fs_high_hot
     - fs
     - 3.6
     - 85
     - typical
     - 73.856
     - 69.756
     - 85.282
     - 65.69
     - met on the schematic

Loop with the least margin of each kind:

.. list-table::
   :header-rows: 1

   * - crossing
     - diff
     - cm
     - offset
     - converter
     - open clamps
   * - loop_tt_low_cold
     - output_min, 74.1 at 186 MHz
     - local_max, 68.8 at 99.7 MHz
     - min, 85.1 at 0.0461 MHz
     - follow_code0_max, 67.6 at 1.75 MHz
     - converter_clamp_code15_max, -27.2 dB
   * - loop_tt_low_hot
     - output_min, 73.9 at 149 MHz
     - local_max, 69.9 at 78 MHz
     - min, 85.4 at 0.0413 MHz
     - follow_code0_max, 65.5 at 1.35 MHz
     - converter_clamp_code15_max, -28.6 dB
   * - loop_tt_high_cold
     - output_min, 74.2 at 192 MHz
     - local_max, 68.8 at 102 MHz
     - min, 85.0 at 0.047 MHz
     - follow_code0_max, 68.1 at 1.81 MHz
     - none
   * - loop_tt_high_hot
     - output_min, 73.9 at 153 MHz
     - local_max, 69.9 at 79.4 MHz
     - min, 85.3 at 0.0422 MHz
     - follow_code0_max, 65.9 at 1.38 MHz
     - none
   * - loop_ss_low_cold
     - output_min, 75.3 at 183 MHz
     - local_max, 69.8 at 93.4 MHz
     - min, 85.1 at 0.0387 MHz
     - follow_code0_max, 72.9 at 1.64 MHz
     - converter_clamp_code15_max, -27.2 dB
   * - loop_ss_low_hot
     - output_mid, 75.2 at 146 MHz
     - local_max, 70.8 at 73.1 MHz
     - min, 85.4 at 0.0349 MHz
     - follow_code0_max, 70.3 at 1.25 MHz
     - converter_clamp_code15_max, -28.5 dB
   * - loop_ss_high_cold
     - output_min, 75.2 at 189 MHz
     - local_max, 69.8 at 95.4 MHz
     - min, 85.0 at 0.0395 MHz
     - clamp_code0_max, 71.1 at 18.4 MHz
     - none
   * - loop_ss_high_hot
     - output_mid, 75.1 at 151 MHz
     - local_max, 70.8 at 74.5 MHz
     - min, 85.3 at 0.0357 MHz
     - follow_code0_max, 70.8 at 1.29 MHz
     - none
   * - loop_ff_low_cold
     - output_min, 72.6 at 188 MHz
     - local_max, 67.4 at 111 MHz
     - min, 85.1 at 0.0556 MHz
     - follow_code0_max, 62.1 at 1.88 MHz
     - none
   * - loop_ff_low_hot
     - output_min, 72.2 at 151 MHz
     - local_max, 68.5 at 87.1 MHz
     - min, 85.4 at 0.0496 MHz
     - follow_code0_max, 60.4 at 1.45 MHz
     - converter_clamp_code15_max, -28.7 dB
   * - loop_ff_high_cold
     - output_min, 72.7 at 194 MHz
     - local_max, 67.4 at 114 MHz
     - min, 85.0 at 0.0567 MHz
     - follow_code0_max, 62.6 at 1.94 MHz
     - none
   * - loop_ff_high_hot
     - output_min, 72.3 at 156 MHz
     - local_max, 68.5 at 88.8 MHz
     - min, 85.3 at 0.0507 MHz
     - follow_code0_max, 60.9 at 1.49 MHz
     - none
   * - loop_sf_low_cold
     - output_min, 74.2 at 185 MHz
     - local_max, 68.6 at 100 MHz
     - min, 85.1 at 0.0457 MHz
     - follow_code0_max, 67.8 at 1.73 MHz
     - converter_clamp_code15_max, -27.2 dB
   * - loop_sf_low_hot
     - output_min, 74.0 at 148 MHz
     - local_max, 69.6 at 78.3 MHz
     - min, 85.5 at 0.041 MHz
     - follow_code0_max, 65.7 at 1.33 MHz
     - converter_clamp_code15_max, -28.6 dB
   * - loop_sf_high_cold
     - output_min, 74.3 at 191 MHz
     - local_max, 68.5 at 102 MHz
     - min, 85.0 at 0.0466 MHz
     - follow_code0_max, 68.3 at 1.78 MHz
     - none
   * - loop_sf_high_hot
     - output_min, 74.0 at 152 MHz
     - local_max, 69.6 at 79.8 MHz
     - min, 85.3 at 0.0419 MHz
     - follow_code0_max, 66.1 at 1.37 MHz
     - none
   * - loop_fs_low_cold
     - output_min, 74.1 at 187 MHz
     - local_max, 68.7 at 104 MHz
     - min, 85.1 at 0.0464 MHz
     - follow_code0_max, 67.4 at 1.77 MHz
     - converter_clamp_code15_max, -27.3 dB
   * - loop_fs_low_hot
     - output_min, 73.8 at 149 MHz
     - local_max, 69.8 at 81.4 MHz
     - min, 85.4 at 0.0416 MHz
     - follow_code0_max, 65.3 at 1.36 MHz
     - converter_clamp_code15_max, -28.7 dB
   * - loop_fs_high_cold
     - output_min, 74.1 at 193 MHz
     - local_max, 68.7 at 106 MHz
     - min, 85.0 at 0.0473 MHz
     - follow_code0_max, 68.0 at 1.83 MHz
     - none
   * - loop_fs_high_hot
     - output_min, 73.9 at 154 MHz
     - local_max, 69.8 at 83 MHz
     - min, 85.3 at 0.0426 MHz
     - follow_code0_max, 65.7 at 1.4 MHz
     - none

Trim search on a fine grid
--------------------------

The trim search sweeps vc from 1 V to the supply in 40 mV steps at each code and places
the ends of each code's 0.5 dB window between the steps, on a spline above the converter's
turn-on (``rocvga/window.py``). Here the same deck is also swept in 1 mV steps, and each
code's window is taken on those samples as they are, so that the search's pick can be held
against the best code of the fine grid. Every part is searched at 27 C and 3.3 V with its
corner's process and passives, so slow_cold, slow_hot and slow_hot_high run the same
search.

Made by ``make search_grid``, which ran tt, slow_cold, slow_hot, fast_cold, slow_hot_high.

The search's pick against the fine grid's best (dB; the shortfall is held to 0.01 dB):

.. list-table::
   :header-rows: 1

   * - corner
     - search's pick
     - its range
     - fine grid's best
     - its range
     - shortfall
   * - tt
     - 5
     - 19.640
     - 5
     - 19.640
     - 0.000
   * - slow_cold
     - 5
     - 19.468
     - 5
     - 19.468
     - 0.000
   * - slow_hot
     - 5
     - 19.468
     - 5
     - 19.468
     - 0.000
   * - fast_cold
     - 6
     - 19.836
     - 6
     - 19.836
     - 0.000
   * - slow_hot_high
     - 5
     - 19.468
     - 5
     - 19.468
     - 0.000

Range within 0.5 dB at every code, from the search and from the fine grid (dB):

.. list-table::
   :header-rows: 1

   * - code
     - tt, search
     - tt, grid
     - slow_cold, search
     - slow_cold, grid
     - slow_hot, search
     - slow_hot, grid
     - fast_cold, search
     - fast_cold, grid
     - slow_hot_high, search
     - slow_hot_high, grid
   * - 0
     - 19.088
     - 19.088
     - 18.943
     - 18.944
     - 18.943
     - 18.944
     - 19.243
     - 19.244
     - 18.943
     - 18.944
   * - 1
     - 19.351
     - 19.353
     - 19.203
     - 19.205
     - 19.203
     - 19.205
     - 19.516
     - 19.515
     - 19.203
     - 19.205
   * - 2
     - 19.498
     - 19.501
     - 19.346
     - 19.348
     - 19.346
     - 19.348
     - 19.670
     - 19.671
     - 19.346
     - 19.348
   * - 3
     - 19.583
     - 19.584
     - 19.422
     - 19.424
     - 19.422
     - 19.424
     - 19.759
     - 19.761
     - 19.422
     - 19.424
   * - 4
     - 19.625
     - 19.625
     - 19.460
     - 19.459
     - 19.460
     - 19.459
     - 19.807
     - 19.809
     - 19.460
     - 19.459
   * - 5
     - 19.639
     - 19.640
     - 19.468
     - 19.468
     - 19.468
     - 19.468
     - 19.830
     - 19.832
     - 19.468
     - 19.468
   * - 6
     - 19.636
     - 19.637
     - 19.458
     - 19.459
     - 19.458
     - 19.459
     - 19.833
     - 19.836
     - 19.458
     - 19.459
   * - 7
     - 19.622
     - 19.621
     - 19.435
     - 19.437
     - 19.435
     - 19.437
     - 19.829
     - 19.828
     - 19.435
     - 19.437
   * - 8
     - 19.597
     - 19.597
     - 19.407
     - 19.407
     - 19.407
     - 19.407
     - 19.811
     - 19.811
     - 19.407
     - 19.407
   * - 9
     - 19.565
     - 19.566
     - 19.369
     - 19.369
     - 19.369
     - 19.369
     - 19.787
     - 19.788
     - 19.369
     - 19.369
   * - 10
     - 19.529
     - 19.530
     - 19.326
     - 19.327
     - 19.326
     - 19.327
     - 19.758
     - 19.760
     - 19.326
     - 19.327
   * - 11
     - 19.489
     - 19.491
     - 19.279
     - 19.281
     - 19.279
     - 19.281
     - 19.726
     - 19.728
     - 19.279
     - 19.281
   * - 12
     - 19.449
     - 19.449
     - 19.230
     - 19.232
     - 19.230
     - 19.232
     - 19.693
     - 19.693
     - 19.230
     - 19.232
   * - 13
     - 19.404
     - 19.404
     - 19.180
     - 19.180
     - 19.180
     - 19.180
     - 19.655
     - 19.657
     - 19.180
     - 19.180
   * - 14
     - 19.357
     - 19.358
     - 19.126
     - 19.126
     - 19.126
     - 19.126
     - 19.617
     - 19.618
     - 19.126
     - 19.126
   * - 15
     - 19.309
     - 19.311
     - 19.069
     - 19.070
     - 19.069
     - 19.070
     - 19.577
     - 19.578
     - 19.069
     - 19.070
