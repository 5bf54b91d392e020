Measured results
================

The tables are written by doc/results.tcl from the run folders of
``signoff run signoff/lesfa_amp.toml`` on commit a12f011. Every figure is
judged on the schematic, since lesfa_amp has no layout yet. Run the
script again rather than edit this file.

.. list-table:: Binding rows at every corner
   :header-rows: 1

   * - corner
     - gain (dB)
     - IIP3 100 MHz (dBm)
     - IDD (mA)
     - NF (dB)
     - S11 (dB)
   * - tt_m40
     - 16.27
     - 5.00
     - 3.283
     - 5.82
     - -10.24
   * - tt_27
     - 15.04
     - 6.11
     - 3.269
     - 6.89
     - -8.68
   * - tt_85
     - 14.05
     - 6.75
     - 3.258
     - 7.77
     - -7.60
   * - ss_m40
     - 16.58
     - 5.22
     - 3.301
     - 5.84
     - -9.91
   * - ss_27
     - 15.42
     - 6.42
     - 3.291
     - 6.91
     - -8.47
   * - ss_85
     - 14.46
     - 7.21
     - 3.281
     - 7.79
     - -7.46
   * - ff_m40
     - 15.67
     - 4.39
     - 3.304
     - 5.85
     - -10.40
   * - ff_27
     - 14.40
     - 5.24
     - 3.284
     - 6.95
     - -8.76
   * - ff_85
     - 13.37
     - 5.69
     - 3.268
     - 7.84
     - -7.66
   * - sf_m40
     - 16.14
     - 5.14
     - 3.232
     - 5.86
     - -10.13
   * - sf_27
     - 14.93
     - 6.22
     - 3.227
     - 6.95
     - -8.59
   * - sf_85
     - 13.94
     - 6.83
     - 3.221
     - 7.84
     - -7.53
   * - fs_m40
     - 16.37
     - 4.86
     - 3.333
     - 5.79
     - -10.34
   * - fs_27
     - 15.15
     - 5.98
     - 3.313
     - 6.85
     - -8.76
   * - fs_85
     - 14.15
     - 6.63
     - 3.300
     - 7.71
     - -7.66
   * - limit
     - at least 6.0
     - at least 0.0
     - at most 3.5
     - at most 10.0
     - at most -6.0

.. list-table:: Rows that gate nothing, at their five corners
   :header-rows: 1

   * - corner
     - IIP3 250 MHz (dBm)
     - IIP3 10 MHz (dBm)
     - IIP3 over lesfa_amp_cs (dB)
   * - tt_27
     - 6.21
     - 11.60
     - 4.51
   * - ss_m40
     - 5.28
     - 10.95
     - 2.94
   * - ss_85
     - 7.33
     - 12.89
     - 4.88
   * - ff_m40
     - 4.41
     - 8.07
     - 3.09
   * - ff_85
     - 5.70
     - 9.77
     - 3.60
   * - limit
     - at least 0.0
     - none
     - at least 10.0

.. list-table:: Mismatch at tt_27 and 1.35 V
   :header-rows: 1

   * - samples
     - share at -3 dBm or more
     - least IIP3 (dBm)
     - mean IIP3 (dBm)
   * - 40
     - 1.000
     - 4.86
     - 5.86

.. list-table:: Operating point of smallsig at 1.5 V
   :header-rows: 1

   * - corner
     - input common mode (V)
     - VDD - VC (mV)
     - least Vds - Vdsat (mV)
     - worst current error (%)
     - output common mode at 1 MHz (ohm)
   * - tt_m40
     - 0.235
     - 356
     - 107, MNP
     - -0.5, M1
     - 335
   * - tt_27
     - 0.244
     - 375
     - 91, MB3
     - -1.3, M3
     - 344
   * - tt_85
     - 0.254
     - 385
     - 73, MB3
     - -2.4, M3
     - 354
   * - ss_m40
     - 0.258
     - 264
     - 74, MNP
     - +2.6, M3
     - 390
   * - ss_27
     - 0.268
     - 280
     - 85, MNP
     - +1.1, M3
     - 400
   * - ss_85
     - 0.279
     - 288
     - 83, MPC
     - -0.6, M1
     - 410
   * - ff_m40
     - 0.211
     - 469
     - 93, MB3
     - +3.5, M1
     - 270
   * - ff_27
     - 0.219
     - 490
     - 69, MB3
     - -4.0, M3
     - 280
   * - ff_85
     - 0.228
     - 502
     - 50, MB3
     - -5.2, M3
     - 290
   * - sf_m40
     - 0.235
     - 413
     - 115, MB3
     - -2.8, M1
     - 336
   * - sf_27
     - 0.244
     - 430
     - 91, MB3
     - -2.2, M3
     - 345
   * - sf_85
     - 0.254
     - 439
     - 73, MB3
     - -3.2, M3
     - 355
   * - fs_m40
     - 0.236
     - 302
     - 88, MREF
     - +1.5, M1
     - 334
   * - fs_27
     - 0.245
     - 321
     - 91, MB3
     - +1.7, M1
     - 343
   * - fs_85
     - 0.255
     - 332
     - 74, MB3
     - +2.0, M1
     - 353

