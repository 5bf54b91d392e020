Measured results
================

The tables are written by doc/results.tcl from the run folders of
``signoff run signoff/lesfa_amp.toml`` on commit 2cc9e5a. Every figure is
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
     - 13.76
     - 10.93
     - 2.299
     - 6.07
     - -10.25
   * - tt_27
     - 12.49
     - 11.74
     - 2.311
     - 7.35
     - -8.78
   * - tt_85
     - 11.49
     - 13.25
     - 2.320
     - 8.36
     - -7.76
   * - ss_m40
     - 14.01
     - 9.99
     - 2.295
     - 6.10
     - -9.72
   * - ss_27
     - 12.81
     - 10.32
     - 2.310
     - 7.38
     - -8.40
   * - ss_85
     - 11.84
     - 11.70
     - 2.320
     - 8.38
     - -7.46
   * - ff_m40
     - 13.30
     - 9.10
     - 2.318
     - 6.09
     - -10.71
   * - ff_27
     - 11.98
     - 9.90
     - 2.325
     - 7.37
     - -9.11
   * - ff_85
     - 10.94
     - 9.66
     - 2.332
     - 8.39
     - -8.03
   * - sf_m40
     - 13.61
     - 10.44
     - 2.265
     - 6.14
     - -10.18
   * - sf_27
     - 12.36
     - 11.47
     - 2.282
     - 7.42
     - -8.72
   * - sf_85
     - 11.36
     - 13.20
     - 2.293
     - 8.44
     - -7.70
   * - fs_m40
     - 13.89
     - 11.23
     - 2.331
     - 6.02
     - -10.30
   * - fs_27
     - 12.61
     - 12.01
     - 2.340
     - 7.28
     - -8.82
   * - fs_85
     - 11.61
     - 13.22
     - 2.351
     - 8.28
     - -7.81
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
     - 13.03
     - 4.56
     - 14.82
   * - ss_m40
     - 10.77
     - 3.24
     - 13.35
   * - ss_85
     - 12.37
     - 4.90
     - 14.16
   * - ff_m40
     - 9.66
     - 5.59
     - 12.32
   * - ff_85
     - 9.92
     - 7.97
     - 11.82
   * - limit
     - at least 0.0
     - none
     - at least 10.0

.. list-table:: Mismatch at tt_27 and 1.35 V
   :header-rows: 1

   * - samples
     - share at -3.0 dBm or more
     - least IIP3 (dBm)
     - mean IIP3 (dBm)
   * - 40
     - 1.000
     - 9.60
     - 11.61

.. list-table:: Operating point of smallsig at 1.5 V
   :header-rows: 1

   * - corner
     - input common mode (V)
     - VDD - VC (mV)
     - least Vds - Vdsat (mV)
     - worst current error (%)
     - output common mode at 1 MHz (ohm)
   * - tt_m40
     - 0.250
     - 370
     - 107, MNP
     - -0.8, M3
     - 344
   * - tt_27
     - 0.259
     - 391
     - 101, MB3
     - -0.4, M1
     - 353
   * - tt_85
     - 0.268
     - 403
     - 82, MB3
     - +0.5, M3
     - 362
   * - ss_m40
     - 0.276
     - 278
     - 73, MNP
     - -1.3, M3
     - 397
   * - ss_27
     - 0.286
     - 295
     - 85, MNP
     - +0.5, M1
     - 406
   * - ss_85
     - 0.297
     - 304
     - 95, MREF
     - +0.6, M1
     - 416
   * - ff_m40
     - 0.222
     - 482
     - 98, MB3
     - +2.4, M1
     - 284
   * - ff_27
     - 0.230
     - 506
     - 73, MB3
     - +1.4, M1
     - 293
   * - ff_85
     - 0.238
     - 520
     - 53, MB3
     - +1.0, M1
     - 301
   * - sf_m40
     - 0.249
     - 427
     - 121, M3R
     - -4.7, M1
     - 345
   * - sf_27
     - 0.258
     - 446
     - 100, MB3
     - -4.2, M1
     - 353
   * - sf_85
     - 0.268
     - 458
     - 82, MB3
     - -3.9, M1
     - 362
   * - fs_m40
     - 0.251
     - 315
     - 88, MREF
     - +3.8, M1
     - 343
   * - fs_27
     - 0.260
     - 336
     - 96, MREF
     - +3.1, M1
     - 352
   * - fs_85
     - 0.270
     - 348
     - 83, MB3
     - +2.9, M1
     - 361

