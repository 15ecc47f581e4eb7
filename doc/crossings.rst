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

Made by ``make codes``, which ran codes 0 to 15 at tt, slow_cold, slow_hot, fast_cold. The
figures come from the schematic netlist. The sign-off tool labels a run schematic while
any of its cells is, and the converter cell is simulated from the extracted layout.

Over the codes, at each corner (dB):

.. list-table::
   :header-rows: 1

   * - corner
     - lowest gain
     - its movement
     - least highest gain
     - least span
   * - tt
     - -3.41 to -1.85
     - 1.55
     - 17.85
     - 19.77
   * - slow_cold
     - -3.27 to -1.33
     - 1.94
     - 15.50
     - 16.83
   * - slow_hot
     - -3.48 to -2.12
     - 1.36
     - 14.03
     - 16.15
   * - fast_cold
     - -3.28 to -1.34
     - 1.94
     - 17.66
     - 19.29

At tt (dB):

.. list-table::
   :header-rows: 1

   * - code
     - lowest gain
     - highest gain
     - span
   * - 0
     - -3.41
     - 17.85
     - 21.26
   * - 1
     - -3.27
     - 17.90
     - 21.17
   * - 2
     - -3.14
     - 17.97
     - 21.11
   * - 3
     - -3.01
     - 18.01
     - 21.02
   * - 4
     - -2.89
     - 18.04
     - 20.94
   * - 5
     - -2.78
     - 18.05
     - 20.84
   * - 6
     - -2.67
     - 18.06
     - 20.74
   * - 7
     - -2.57
     - 18.07
     - 20.64
   * - 8
     - -2.47
     - 18.07
     - 20.54
   * - 9
     - -2.37
     - 18.08
     - 20.45
   * - 10
     - -2.28
     - 18.08
     - 20.36
   * - 11
     - -2.19
     - 18.08
     - 20.27
   * - 12
     - -2.10
     - 18.05
     - 20.15
   * - 13
     - -2.02
     - 18.07
     - 20.08
   * - 14
     - -1.93
     - 18.00
     - 19.94
   * - 15
     - -1.85
     - 17.91
     - 19.77

At slow_cold (dB):

.. list-table::
   :header-rows: 1

   * - code
     - lowest gain
     - highest gain
     - span
   * - 0
     - -3.27
     - 17.84
     - 21.12
   * - 1
     - -3.10
     - 17.92
     - 21.01
   * - 2
     - -2.93
     - 17.96
     - 20.89
   * - 3
     - -2.78
     - 17.98
     - 20.76
   * - 4
     - -2.63
     - 18.01
     - 20.63
   * - 5
     - -2.48
     - 18.02
     - 20.50
   * - 6
     - -2.35
     - 18.03
     - 20.38
   * - 7
     - -2.21
     - 18.03
     - 20.24
   * - 8
     - -2.09
     - 18.03
     - 20.12
   * - 9
     - -1.97
     - 18.03
     - 19.99
   * - 10
     - -1.85
     - 17.60
     - 19.45
   * - 11
     - -1.74
     - 17.12
     - 18.86
   * - 12
     - -1.63
     - 16.67
     - 18.30
   * - 13
     - -1.53
     - 16.26
     - 17.78
   * - 14
     - -1.43
     - 15.87
     - 17.29
   * - 15
     - -1.33
     - 15.50
     - 16.83

At slow_hot (dB):

.. list-table::
   :header-rows: 1

   * - code
     - lowest gain
     - highest gain
     - span
   * - 0
     - -3.48
     - 17.94
     - 21.42
   * - 1
     - -3.36
     - 17.94
     - 21.29
   * - 2
     - -3.24
     - 17.97
     - 21.22
   * - 3
     - -3.14
     - 18.06
     - 21.20
   * - 4
     - -3.04
     - 18.00
     - 21.04
   * - 5
     - -2.94
     - 17.97
     - 20.91
   * - 6
     - -2.84
     - 17.97
     - 20.81
   * - 7
     - -2.75
     - 17.97
     - 20.73
   * - 8
     - -2.67
     - 17.34
     - 20.01
   * - 9
     - -2.58
     - 16.76
     - 19.34
   * - 10
     - -2.50
     - 16.22
     - 18.72
   * - 11
     - -2.42
     - 15.72
     - 18.14
   * - 12
     - -2.34
     - 15.26
     - 17.60
   * - 13
     - -2.27
     - 14.82
     - 17.09
   * - 14
     - -2.19
     - 14.41
     - 16.60
   * - 15
     - -2.12
     - 14.03
     - 16.15

At fast_cold (dB):

.. list-table::
   :header-rows: 1

   * - code
     - lowest gain
     - highest gain
     - span
   * - 0
     - -3.28
     - 17.66
     - 20.93
   * - 1
     - -3.09
     - 17.74
     - 20.84
   * - 2
     - -2.93
     - 17.81
     - 20.73
   * - 3
     - -2.77
     - 17.85
     - 20.61
   * - 4
     - -2.62
     - 17.88
     - 20.50
   * - 5
     - -2.47
     - 17.91
     - 20.38
   * - 6
     - -2.34
     - 17.93
     - 20.27
   * - 7
     - -2.21
     - 17.94
     - 20.15
   * - 8
     - -2.08
     - 17.95
     - 20.04
   * - 9
     - -1.96
     - 17.96
     - 19.92
   * - 10
     - -1.85
     - 17.96
     - 19.81
   * - 11
     - -1.74
     - 17.97
     - 19.70
   * - 12
     - -1.63
     - 17.97
     - 19.60
   * - 13
     - -1.53
     - 17.96
     - 19.49
   * - 14
     - -1.43
     - 17.96
     - 19.39
   * - 15
     - -1.34
     - 17.96
     - 19.29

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
     - 20.107 dB
     - met on the schematic
   * - ac
     - bandwidth
     - at least 25
     - 43.432 MHz
     - met on the schematic
   * - loop
     - pm_diff
     - at least 55
     - 72.851 deg
     - met on the schematic
   * - loop
     - pm_cm
     - at least 55
     - 62.849 deg
     - met on the schematic
   * - startup
     - startup
     - at most 20
     - 4.7478 us
     - met on the schematic
   * - converter
     - converter_vy
     - at most 10
     - 2.0553 mV
     - met on the schematic
   * - gaincell
     - gaincell_gm
     - at least 0.9, at most 1.1
     - 0.99022
     - met on the schematic
   * - offset
     - offset
     - at most 20
     - 1.1239 mV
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
     - 19.244 dB
     - met on the schematic
   * - ac
     - bandwidth
     - at least 25
     - 49.413 MHz
     - met on the schematic
   * - loop
     - pm_diff
     - at least 55
     - 71.928 deg
     - met on the schematic
   * - loop
     - pm_cm
     - at least 55
     - 61.604 deg
     - met on the schematic
   * - startup
     - startup
     - at most 20
     - 4.7228 us
     - met on the schematic
   * - converter
     - converter_vy
     - at most 10
     - 1.9311 mV
     - met on the schematic
   * - gaincell
     - gaincell_gm
     - at least 0.9, at most 1.1
     - 0.98694
     - met on the schematic
   * - offset
     - offset
     - at most 20
     - 0.74216 mV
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
     - 0.02737 V
     - met on the schematic
   * - loop
     - pm_offset
     - at least 55
     - 85.441 deg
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
     - 19.51 dB
     - met on the schematic
   * - ac
     - bandwidth
     - at least 25
     - 46.703 MHz
     - met on the schematic
   * - loop
     - pm_diff
     - at least 55
     - 73.851 deg
     - met on the schematic
   * - loop
     - pm_cm
     - at least 55
     - 62.315 deg
     - met on the schematic
   * - startup
     - startup
     - at most 20
     - 4.7708 us
     - met on the schematic
   * - converter
     - converter_vy
     - at most 10
     - 1.9515 mV
     - met on the schematic
   * - gaincell
     - gaincell_gm
     - at least 0.9, at most 1.1
     - 0.98884
     - met on the schematic
   * - offset
     - offset
     - at most 20
     - 0.97653 mV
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
     - 19.718 dB
     - met on the schematic
   * - ac
     - bandwidth
     - at least 25
     - 47.722 MHz
     - met on the schematic
   * - loop
     - pm_diff
     - at least 55
     - 73.596 deg
     - met on the schematic
   * - loop
     - pm_cm
     - at least 55
     - 62.276 deg
     - met on the schematic
   * - startup
     - startup
     - at most 20
     - 4.7429 us
     - met on the schematic
   * - converter
     - converter_vy
     - at most 10
     - 1.9851 mV
     - met on the schematic
   * - gaincell
     - gaincell_gm
     - at least 0.9, at most 1.1
     - 0.98925
     - met on the schematic
   * - offset
     - offset
     - at most 20
     - 0.85037 mV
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
     - 18.957 dB
     - met on the schematic
   * - ac
     - bandwidth
     - at least 25
     - 43.856 MHz
     - met on the schematic
   * - loop
     - pm_diff
     - at least 55
     - 73.682 deg
     - met on the schematic
   * - loop
     - pm_cm
     - at least 55
     - 62.584 deg
     - met on the schematic
   * - startup
     - startup
     - at most 20
     - 5.0546 us
     - met on the schematic
   * - converter
     - converter_vy
     - at most 10
     - 1.9922 mV
     - met on the schematic
   * - gaincell
     - gaincell_gm
     - at least 0.9, at most 1.1
     - 0.98703
     - met on the schematic
   * - offset
     - offset
     - at most 20
     - 0.66026 mV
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
     - 0.04436 V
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
     - 19.224 dB
     - met on the schematic
   * - ac
     - bandwidth
     - at least 25
     - 45.031 MHz
     - met on the schematic
   * - loop
     - pm_diff
     - at least 55
     - 73.43 deg
     - met on the schematic
   * - loop
     - pm_cm
     - at least 55
     - 62.543 deg
     - met on the schematic
   * - startup
     - startup
     - at most 20
     - 4.8334 us
     - met on the schematic
   * - converter
     - converter_vy
     - at most 10
     - 2.0291 mV
     - met on the schematic
   * - gaincell
     - gaincell_gm
     - at least 0.9, at most 1.1
     - 0.98772
     - met on the schematic
   * - offset
     - offset
     - at most 20
     - 0.52109 mV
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
     - 0.04644 V
     - met on the schematic
   * - loop
     - pm_offset
     - at least 55
     - 85.389 deg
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
     - 18.929 dB
     - met on the schematic
   * - ac
     - bandwidth
     - at least 25
     - 50.951 MHz
     - met on the schematic
   * - loop
     - pm_diff
     - at least 55
     - 71.845 deg
     - met on the schematic
   * - loop
     - pm_cm
     - at least 55
     - 61.289 deg
     - met on the schematic
   * - startup
     - startup
     - at most 20
     - 4.3792 us
     - met on the schematic
   * - converter
     - converter_vy
     - at most 10
     - 2.0714 mV
     - met on the schematic
   * - gaincell
     - gaincell_gm
     - at least 0.9, at most 1.1
     - 0.98759
     - met on the schematic
   * - offset
     - offset
     - at most 20
     - 0.43328 mV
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
     - 0.02 V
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
     - 20.509 dB
     - met on the schematic
   * - ac
     - bandwidth
     - at least 25
     - 42.916 MHz
     - met on the schematic
   * - loop
     - pm_diff
     - at least 55
     - 72.856 deg
     - met on the schematic
   * - loop
     - pm_cm
     - at least 55
     - 62.964 deg
     - met on the schematic
   * - startup
     - startup
     - at most 20
     - 4.6399 us
     - met on the schematic
   * - converter
     - converter_vy
     - at most 10
     - 1.9044 mV
     - met on the schematic
   * - gaincell
     - gaincell_gm
     - at least 0.9, at most 1.1
     - 0.99011
     - met on the schematic
   * - offset
     - offset
     - at most 20
     - 1.431 mV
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
     - 20.214 dB
     - met on the schematic
   * - ac
     - bandwidth
     - at least 25
     - 43.247 MHz
     - met on the schematic
   * - loop
     - pm_diff
     - at least 55
     - 73.032 deg
     - met on the schematic
   * - loop
     - pm_cm
     - at least 55
     - 62.891 deg
     - met on the schematic
   * - startup
     - startup
     - at most 20
     - 4.979 us
     - met on the schematic
   * - converter
     - converter_vy
     - at most 10
     - 2.0665 mV
     - met on the schematic
   * - gaincell
     - gaincell_gm
     - at least 0.9, at most 1.1
     - 0.98974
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
     - 20.214 dB
     - met on the schematic
   * - ac
     - bandwidth
     - at least 25
     - 43.245 MHz
     - met on the schematic
   * - loop
     - pm_diff
     - at least 55
     - 73.078 deg
     - met on the schematic
   * - loop
     - pm_cm
     - at least 55
     - 62.989 deg
     - met on the schematic
   * - startup
     - startup
     - at most 20
     - 4.9791 us
     - met on the schematic
   * - converter
     - converter_vy
     - at most 10
     - 2.0665 mV
     - met on the schematic
   * - gaincell
     - gaincell_gm
     - at least 0.9, at most 1.1
     - 0.98813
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
     - 20.509 dB
     - met on the schematic
   * - ac
     - bandwidth
     - at least 25
     - 57.401 MHz
     - met on the schematic
   * - loop
     - pm_diff
     - at least 55
     - 72.511 deg
     - met on the schematic
   * - loop
     - pm_cm
     - at least 55
     - 60.718 deg
     - met on the schematic
   * - startup
     - startup
     - at most 20
     - 4.5711 us
     - met on the schematic
   * - converter
     - converter_vy
     - at most 10
     - 1.9049 mV
     - met on the schematic
   * - gaincell
     - gaincell_gm
     - at least 0.9, at most 1.1
     - 0.98989
     - met on the schematic
   * - offset
     - offset
     - at most 20
     - 1.4267 mV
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
     - 20.509 dB
     - met on the schematic
   * - ac
     - bandwidth
     - at least 25
     - 57.402 MHz
     - met on the schematic
   * - loop
     - pm_diff
     - at least 55
     - 72.511 deg
     - met on the schematic
   * - loop
     - pm_cm
     - at least 55
     - 60.776 deg
     - met on the schematic
   * - startup
     - startup
     - at most 20
     - 4.5711 us
     - met on the schematic
   * - converter
     - converter_vy
     - at most 10
     - 1.9049 mV
     - met on the schematic
   * - gaincell
     - gaincell_gm
     - at least 0.9, at most 1.1
     - 0.99018
     - met on the schematic
   * - offset
     - offset
     - at most 20
     - 1.4267 mV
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
     - 71.712
     - 61.126
     - 85.097
     - 67.624
     - met on the schematic
   * - loop_tt_low_hot
     - tt
     - 3.0
     - 85
     - typical
     - 73.573
     - 61.751
     - 85.421
     - 65.531
     - met on the schematic
   * - loop_tt_high_cold
     - tt
     - 3.6
     - -40
     - typical
     - 71.484
     - 61.016
     - 84.997
     - 68.14
     - met on the schematic
   * - loop_tt_high_hot
     - tt
     - 3.6
     - 85
     - typical
     - 73.501
     - 61.608
     - 85.312
     - 65.924
     - met on the schematic
   * - loop_ss_low_cold
     - ss
     - 3.0
     - -40
     - wcs
     - 73.053
     - 62.938
     - 85.109
     - 72.936
     - met on the schematic
   * - loop_ss_low_hot
     - ss
     - 3.0
     - 85
     - wcs
     - 74.788
     - 63.496
     - 85.42
     - 70.336
     - met on the schematic
   * - loop_ss_high_cold
     - ss
     - 3.6
     - -40
     - wcs
     - 72.851
     - 62.849
     - 85.01
     - 71.083
     - met on the schematic
   * - loop_ss_high_hot
     - ss
     - 3.6
     - 85
     - wcs
     - 74.715
     - 63.37
     - 85.308
     - 70.772
     - met on the schematic
   * - loop_ff_low_cold
     - ff
     - 3.0
     - -40
     - bcs
     - 72.416
     - 60.881
     - 85.095
     - 62.084
     - met on the schematic
   * - loop_ff_low_hot
     - ff
     - 3.0
     - 85
     - bcs
     - 71.928
     - 61.604
     - 85.441
     - 60.392
     - met on the schematic
   * - loop_ff_high_cold
     - ff
     - 3.6
     - -40
     - bcs
     - 72.511
     - 60.75
     - 85
     - 62.59
     - met on the schematic
   * - loop_ff_high_hot
     - ff
     - 3.6
     - 85
     - bcs
     - 72.03
     - 61.496
     - 85.335
     - 60.852
     - met on the schematic
   * - loop_sf_low_cold
     - sf
     - 3.0
     - -40
     - typical
     - 73.057
     - 61.975
     - 85.127
     - 67.849
     - met on the schematic
   * - loop_sf_low_hot
     - sf
     - 3.0
     - 85
     - typical
     - 73.682
     - 62.584
     - 85.453
     - 65.748
     - met on the schematic
   * - loop_sf_high_cold
     - sf
     - 3.6
     - -40
     - typical
     - 72.827
     - 61.821
     - 85.026
     - 68.302
     - met on the schematic
   * - loop_sf_high_hot
     - sf
     - 3.6
     - 85
     - typical
     - 73.728
     - 62.46
     - 85.342
     - 66.144
     - met on the schematic
   * - loop_fs_low_cold
     - fs
     - 3.0
     - -40
     - typical
     - 72.798
     - 61.942
     - 85.067
     - 67.379
     - met on the schematic
   * - loop_fs_low_hot
     - fs
     - 3.0
     - 85
     - typical
     - 73.43
     - 62.543
     - 85.389
     - 65.302
     - met on the schematic
   * - loop_fs_high_cold
     - fs
     - 3.6
     - -40
     - typical
     - 72.543
     - 61.808
     - 84.968
     - 67.961
     - met on the schematic
   * - loop_fs_high_hot
     - fs
     - 3.6
     - 85
     - typical
     - 73.485
     - 62.438
     - 85.281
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
     - local_min, 71.7 at 134 MHz
     - local_max, 61.1 at 194 MHz
     - min, 85.1 at 0.0461 MHz
     - follow_code0_max, 67.6 at 1.75 MHz
     - converter_clamp_code15_max, -27.2 dB
   * - loop_tt_low_hot
     - output_min, 73.6 at 149 MHz
     - local_max, 61.8 at 158 MHz
     - min, 85.4 at 0.0413 MHz
     - follow_code0_max, 65.5 at 1.35 MHz
     - converter_clamp_code15_max, -28.6 dB
   * - loop_tt_high_cold
     - local_min, 71.5 at 139 MHz
     - local_max, 61.0 at 199 MHz
     - min, 85.0 at 0.047 MHz
     - follow_code0_max, 68.1 at 1.81 MHz
     - none
   * - loop_tt_high_hot
     - local_min, 73.5 at 105 MHz
     - local_max, 61.6 at 162 MHz
     - min, 85.3 at 0.0422 MHz
     - follow_code0_max, 65.9 at 1.38 MHz
     - none
   * - loop_ss_low_cold
     - local_min, 73.1 at 120 MHz
     - local_max, 62.9 at 173 MHz
     - min, 85.1 at 0.0387 MHz
     - follow_code0_max, 72.9 at 1.64 MHz
     - converter_clamp_code15_max, -27.2 dB
   * - loop_ss_low_hot
     - output_min, 74.8 at 147 MHz
     - local_max, 63.5 at 141 MHz
     - min, 85.4 at 0.0349 MHz
     - follow_code0_max, 70.3 at 1.25 MHz
     - converter_clamp_code15_max, -28.5 dB
   * - loop_ss_high_cold
     - local_min, 72.9 at 124 MHz
     - local_max, 62.8 at 178 MHz
     - min, 85.0 at 0.0395 MHz
     - clamp_code0_max, 71.1 at 18.4 MHz
     - none
   * - loop_ss_high_hot
     - local_min, 74.7 at 94 MHz
     - local_max, 63.4 at 145 MHz
     - min, 85.3 at 0.0357 MHz
     - follow_code0_max, 70.8 at 1.29 MHz
     - none
   * - loop_ff_low_cold
     - output_min, 72.4 at 188 MHz
     - local_max, 60.9 at 191 MHz
     - min, 85.1 at 0.0556 MHz
     - follow_code0_max, 62.1 at 1.88 MHz
     - none
   * - loop_ff_low_hot
     - output_min, 71.9 at 151 MHz
     - local_max, 61.6 at 155 MHz
     - min, 85.4 at 0.0496 MHz
     - follow_code0_max, 60.4 at 1.45 MHz
     - converter_clamp_code15_max, -28.7 dB
   * - loop_ff_high_cold
     - output_min, 72.5 at 194 MHz
     - local_max, 60.7 at 196 MHz
     - min, 85.0 at 0.0567 MHz
     - follow_code0_max, 62.6 at 1.94 MHz
     - none
   * - loop_ff_high_hot
     - output_min, 72.0 at 156 MHz
     - local_max, 61.5 at 159 MHz
     - min, 85.3 at 0.0507 MHz
     - follow_code0_max, 60.9 at 1.49 MHz
     - none
   * - loop_sf_low_cold
     - local_min, 73.1 at 120 MHz
     - local_max, 62.0 at 178 MHz
     - min, 85.1 at 0.0457 MHz
     - follow_code0_max, 67.8 at 1.73 MHz
     - converter_clamp_code15_max, -27.2 dB
   * - loop_sf_low_hot
     - output_min, 73.7 at 148 MHz
     - local_max, 62.6 at 145 MHz
     - min, 85.5 at 0.041 MHz
     - follow_code0_max, 65.7 at 1.33 MHz
     - converter_clamp_code15_max, -28.6 dB
   * - loop_sf_high_cold
     - local_min, 72.8 at 124 MHz
     - local_max, 61.8 at 183 MHz
     - min, 85.0 at 0.0466 MHz
     - follow_code0_max, 68.3 at 1.78 MHz
     - none
   * - loop_sf_high_hot
     - output_min, 73.7 at 153 MHz
     - local_max, 62.5 at 148 MHz
     - min, 85.3 at 0.0419 MHz
     - follow_code0_max, 66.1 at 1.37 MHz
     - none
   * - loop_fs_low_cold
     - local_min, 72.8 at 125 MHz
     - local_max, 61.9 at 185 MHz
     - min, 85.1 at 0.0464 MHz
     - follow_code0_max, 67.4 at 1.77 MHz
     - converter_clamp_code15_max, -27.3 dB
   * - loop_fs_low_hot
     - output_min, 73.4 at 150 MHz
     - local_max, 62.5 at 151 MHz
     - min, 85.4 at 0.0417 MHz
     - follow_code0_max, 65.3 at 1.36 MHz
     - converter_clamp_code15_max, -28.7 dB
   * - loop_fs_high_cold
     - local_min, 72.5 at 130 MHz
     - local_max, 61.8 at 190 MHz
     - min, 85.0 at 0.0473 MHz
     - follow_code0_max, 68.0 at 1.83 MHz
     - none
   * - loop_fs_high_hot
     - output_min, 73.5 at 154 MHz
     - local_max, 62.4 at 154 MHz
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
