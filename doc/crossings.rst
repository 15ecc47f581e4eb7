Recorded runs
=============

Two runs are too long for CI and are made once, by a make target each, when the circuits
have settled. Each target builds a scratch configuration in ``build/records``, runs
``signoff sim`` on it and writes its section of this file from the run's tables, failures
included. Both sections are generated, so a change belongs in ``scripts/records.py``.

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
process, supply, temperature and input common mode, beyond the four corners of the locked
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
     - 20.239 dB
     - met on the schematic
   * - ac
     - bandwidth
     - at least 25
     - 43.434 MHz
     - met on the schematic
   * - loop
     - pm_diff
     - at least 55
     - 72.851 deg
     - met on the schematic
   * - loop
     - pm_cm
     - at least 55
     - 62.85 deg
     - met on the schematic
   * - startup
     - startup
     - at most 20
     - 2.659 us
     - met on the schematic
   * - converter
     - converter_vy
     - at most 10
     - 1.9781 mV
     - met on the schematic
   * - gaincell
     - gaincell_gm
     - at least 0.9, at most 1.1
     - 0.99023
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
     - 65.698 deg
     - met on the schematic
   * - loop
     - pm_offset
     - at least 55
     - 85.01 deg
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
     - 19.216 dB
     - met on the schematic
   * - ac
     - bandwidth
     - at least 25
     - 49.417 MHz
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
     - 2.2848 us
     - met on the schematic
   * - converter
     - converter_vy
     - at most 10
     - 2.201 mV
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
     - 61.295 deg
     - met on the schematic
   * - loop
     - pm_offset
     - at least 55
     - 85.441 deg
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
     - 19.483 dB
     - met on the schematic
   * - ac
     - bandwidth
     - at least 25
     - 46.706 MHz
     - met on the schematic
   * - loop
     - pm_diff
     - at least 55
     - 73.851 deg
     - met on the schematic
   * - loop
     - pm_cm
     - at least 55
     - 62.316 deg
     - met on the schematic
   * - startup
     - startup
     - at most 20
     - 2.6195 us
     - met on the schematic
   * - converter
     - converter_vy
     - at most 10
     - 2.0006 mV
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
     - 62.494 deg
     - met on the schematic
   * - loop
     - pm_offset
     - at least 55
     - 85.23 deg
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
     - 19.691 dB
     - met on the schematic
   * - ac
     - bandwidth
     - at least 25
     - 47.726 MHz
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
     - 2.4423 us
     - met on the schematic
   * - converter
     - converter_vy
     - at most 10
     - 2.052 mV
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
     - 62.241 deg
     - met on the schematic
   * - loop
     - pm_offset
     - at least 55
     - 85.173 deg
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
     - 18.929 dB
     - met on the schematic
   * - ac
     - bandwidth
     - at least 25
     - 43.859 MHz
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
     - 2.5038 us
     - met on the schematic
   * - converter
     - converter_vy
     - at most 10
     - 2.2433 mV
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
     - 63.037 deg
     - met on the schematic
   * - loop
     - pm_offset
     - at least 55
     - 85.453 deg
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
     - 19.194 dB
     - met on the schematic
   * - ac
     - bandwidth
     - at least 25
     - 45.034 MHz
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
     - 2.3162 us
     - met on the schematic
   * - converter
     - converter_vy
     - at most 10
     - 2.3538 mV
     - met on the schematic
   * - gaincell
     - gaincell_gm
     - at least 0.9, at most 1.1
     - 0.98772
     - met on the schematic
   * - offset
     - offset
     - at most 20
     - 0.52108 mV
     - met on the schematic
   * - offset_loop_block
     - offset_injector_range
     - at least 7
     - 9.5111 uA
     - met on the schematic
   * - loop
     - pm_converter
     - at least 55
     - 63.699 deg
     - met on the schematic
   * - loop
     - pm_offset
     - at least 55
     - 85.389 deg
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
     - 18.897 dB
     - met on the schematic
   * - ac
     - bandwidth
     - at least 25
     - 50.958 MHz
     - met on the schematic
   * - loop
     - pm_diff
     - at least 55
     - 71.844 deg
     - met on the schematic
   * - loop
     - pm_cm
     - at least 55
     - 61.289 deg
     - met on the schematic
   * - startup
     - startup
     - at most 20
     - 2.7315 us
     - met on the schematic
   * - converter
     - converter_vy
     - at most 10
     - 2.3578 mV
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
     - 59.806 deg
     - met on the schematic
   * - loop
     - pm_offset
     - at least 55
     - 85.584 deg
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
     - 20.657 dB
     - met on the schematic
   * - ac
     - bandwidth
     - at least 25
     - 42.918 MHz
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
     - 2.6569 us
     - met on the schematic
   * - converter
     - converter_vy
     - at most 10
     - 1.7968 mV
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
     - 65.332 deg
     - met on the schematic
   * - loop
     - pm_offset
     - at least 55
     - 84.884 deg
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
     - 20.186 dB
     - met on the schematic
   * - ac
     - bandwidth
     - at least 25
     - 43.249 MHz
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
     - 3.0608 us
     - met on the schematic
   * - converter
     - converter_vy
     - at most 10
     - 2.0033 mV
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
     - 64.539 deg
     - met on the schematic
   * - loop
     - pm_offset
     - at least 55
     - 85.109 deg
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
     - 20.186 dB
     - met on the schematic
   * - ac
     - bandwidth
     - at least 25
     - 43.248 MHz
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
     - 3.0608 us
     - met on the schematic
   * - converter
     - converter_vy
     - at most 10
     - 2.0033 mV
     - met on the schematic
   * - gaincell
     - gaincell_gm
     - at least 0.9, at most 1.1
     - 0.98928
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
     - 64.539 deg
     - met on the schematic
   * - loop
     - pm_offset
     - at least 55
     - 85.109 deg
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
     - 20.657 dB
     - met on the schematic
   * - ac
     - bandwidth
     - at least 25
     - 57.406 MHz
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
     - 2.3074 us
     - met on the schematic
   * - converter
     - converter_vy
     - at most 10
     - 1.7975 mV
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
     - 59.728 deg
     - met on the schematic
   * - loop
     - pm_offset
     - at least 55
     - 85 deg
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
     - 20.657 dB
     - met on the schematic
   * - ac
     - bandwidth
     - at least 25
     - 57.407 MHz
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
     - 2.3074 us
     - met on the schematic
   * - converter
     - converter_vy
     - at most 10
     - 1.7975 mV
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
     - 59.728 deg
     - met on the schematic
   * - loop
     - pm_offset
     - at least 55
     - 85 deg
     - met on the schematic
