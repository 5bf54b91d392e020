Measured results
================

The tables are written by doc/results.tcl from the run folders of
``signoff run signoff/lesfa_amp.toml`` on commit dd22732. Every figure is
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
     - 16.23
     - 4.63
     - 3.238
     - 5.51
     - -10.09
   * - tt_27
     - 15.05
     - 5.67
     - 3.256
     - 6.69
     - -8.64
   * - tt_85
     - 14.09
     - 6.21
     - 3.269
     - 7.62
     - -7.63
   * - ss_m40
     - 16.49
     - 4.73
     - 3.215
     - 5.50
     - -9.61
   * - ss_27
     - 15.37
     - 5.82
     - 3.238
     - 6.69
     - -8.30
   * - ss_85
     - 14.44
     - 6.47
     - 3.253
     - 7.62
     - -7.37
   * - ff_m40
     - 15.70
     - 4.15
     - 3.301
     - 5.58
     - -10.43
   * - ff_27
     - 14.47
     - 4.95
     - 3.310
     - 6.76
     - -8.89
   * - ff_85
     - 13.48
     - 5.32
     - 3.319
     - 7.70
     - -7.84
   * - sf_m40
     - 16.12
     - 4.77
     - 3.196
     - 5.56
     - -10.02
   * - sf_27
     - 14.95
     - 5.78
     - 3.221
     - 6.75
     - -8.58
   * - sf_85
     - 13.99
     - 6.30
     - 3.237
     - 7.69
     - -7.58
   * - fs_m40
     - 16.32
     - 4.48
     - 3.277
     - 5.47
     - -10.14
   * - fs_27
     - 15.14
     - 5.50
     - 3.292
     - 6.64
     - -8.68
   * - fs_85
     - 14.19
     - 6.05
     - 3.308
     - 7.55
     - -7.67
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
     - 5.73
     - 9.15
     - 3.50
   * - ss_m40
     - 4.79
     - 8.72
     - 1.96
   * - ss_85
     - 6.55
     - 10.09
     - 3.66
   * - ff_m40
     - 4.21
     - 7.02
     - 2.13
   * - ff_85
     - 5.37
     - 8.20
     - 2.61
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
     - 4.49
     - 5.25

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
     - 357
     - 107, MNP
     - -0.9, M3
     - 334
   * - tt_27
     - 0.259
     - 374
     - 101, MB3
     - -0.2, M1
     - 344
   * - tt_85
     - 0.268
     - 384
     - 82, MB3
     - +0.5, M3
     - 353
   * - ss_m40
     - 0.276
     - 264
     - 73, MNP
     - -1.5, M1
     - 390
   * - ss_27
     - 0.286
     - 279
     - 85, MNP
     - -0.9, M1
     - 400
   * - ss_85
     - 0.297
     - 287
     - 82, MPC
     - -0.6, M1
     - 409
   * - ff_m40
     - 0.222
     - 469
     - 97, M3R
     - +3.4, M1
     - 270
   * - ff_27
     - 0.230
     - 490
     - 73, MB3
     - +3.2, M1
     - 280
   * - ff_85
     - 0.238
     - 502
     - 53, MB3
     - +3.2, M1
     - 289
   * - sf_m40
     - 0.249
     - 413
     - 118, M3R
     - -2.8, M1
     - 335
   * - sf_27
     - 0.258
     - 430
     - 100, MB3
     - -2.0, M1
     - 344
   * - sf_85
     - 0.268
     - 438
     - 82, MB3
     - -1.6, M1
     - 354
   * - fs_m40
     - 0.251
     - 302
     - 88, MREF
     - +1.6, M1
     - 334
   * - fs_27
     - 0.260
     - 321
     - 96, MREF
     - +1.7, M1
     - 343
   * - fs_85
     - 0.270
     - 331
     - 83, MB3
     - +1.9, M1
     - 352

