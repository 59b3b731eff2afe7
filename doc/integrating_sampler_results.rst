.. written by python -m habitgrid.datasheet from a sign-off run, do not edit

.. list-table:: Results per corner, ``signoff run signoff/integrating_sampler.toml`` at commit 38b1a6f, SIGNOFF PASS
   :header-rows: 1

   * - Row
     - Condition
     - Limit
     - Unit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - sf
     - fs
     - Worst
     - Status
   * - ``supply_current``
     -
     - at most 1
     - uA
     - 0.0472
     - 0.0351
     - 0.0357
     - 0.0589
     - 0.0594
     - 0.0473
     - 0.0472
     - 0.0594
     - met
   * - ``pattern_6mv``
     -
     - at least 32
     - bits
     - 32
     - 32
     - 32
     - 32
     - 32
     - 32
     - 32
     - 32
     - met
   * - ``ripple_20mv``
     - ripple_phase 0
     - at least 32
     - bits
     - 32
     - 32
     - 32
     - 32
     - 32
     - 32
     - 32
     - 32
     - met
   * - ``ripple_20mv``
     - ripple_phase 0.25
     - at least 32
     - bits
     - 32
     - 32
     - 32
     - 32
     - 32
     - 32
     - 32
     - 32
     - met
   * - ``ripple_20mv``
     - ripple_phase 0.5
     - at least 32
     - bits
     - 32
     - 32
     - 32
     - 32
     - 32
     - 32
     - 32
     - 32
     - met
   * - ``ripple_20mv``
     - ripple_phase 0.75
     - at least 32
     - bits
     - 32
     - 32
     - 32
     - 32
     - 32
     - 32
     - 32
     - 32
     - met
   * - ``sampler_systematic_offset``
     - vcm_sampler 1.1
     - -5 to 5
     - mV
     - 0.000
     - 0.024
     - 0.000
     - 0.024
     - 0.000
     - 0.000
     - 0.000
     - 0.024
     - met
   * - ``sampler_systematic_offset``
     - vcm_sampler 1.6
     - -5 to 5
     - mV
     - -0.098
     - -0.073
     - -0.073
     - -0.073
     - -0.122
     - -0.098
     - -0.098
     - -0.122
     - met
   * - ``pattern_1mv``
     -
     - at least 32
     - bits
     - 32
     - 32
     - 32
     - 32
     - 32
     - 32
     - 32
     - 32
     - met
   * - ``block_offset``
     -
     - -0.5 to 0.5
     - mV
     - -0.027
     - -0.032
     - -0.051
     - -0.017
     - -0.027
     - -0.027
     - -0.027
     - -0.051
     - met
   * - ``sampler_hysteresis``
     - vcm_sampler 1.1
     - -1 to 1
     - mV
     - 0.024
     - 0.098
     - 0.464
     - 0.000
     - 0.024
     - 0.024
     - 0.024
     - 0.464
     - met
   * - ``sampler_hysteresis``
     - vcm_sampler 1.6
     - -1 to 1
     - mV
     - 0.024
     - 0.000
     - 0.195
     - 0.000
     - 0.000
     - 0.024
     - 0.024
     - 0.195
     - met

.. list-table:: Reset margins per corner, ``signoff run signoff/integrating_sampler.toml`` at commit 38b1a6f, SIGNOFF PASS
   :header-rows: 1

   * - Row
     - Condition
     - Limit
     - Unit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - sf
     - fs
     - Worst
     - Status
   * - ``reset_margin_6mv``
     -
     - at least 20
     - ns
     - 48.2
     - 49.3
     - 56.8
     - 39.5
     - 45.2
     - 51.3
     - 45.6
     - 39.5
     - met
   * - ``reset_margin_1mv``
     -
     - at least 20
     - ns
     - 45.9
     - 47.7
     - 53.8
     - 37.9
     - 43.0
     - 49.2
     - 43.3
     - 37.9
     - met
   * - ``block_reset_margin``
     -
     - at least 20
     - ns
     - 34.2
     - 34.6
     - 41.3
     - 26.8
     - 34.0
     - 38.2
     - 31.4
     - 26.8
     - met

.. list-table:: Monte Carlo rows, ``signoff run signoff/integrating_sampler.toml`` at commit 38b1a6f, SIGNOFF PASS
   :header-rows: 1

   * - Row
     - Condition
     - Limit
     - Unit
     - tt
     - Status
   * - ``sampler_offset``
     - vcm_sampler 1.1, sigma of 30 samples
     - at most 5
     - mV
     - 1.635
     - met
   * - ``sampler_offset``
     - vcm_sampler 1.6, sigma of 30 samples
     - at most 5
     - mV
     - 1.998
     - met
   * - ``block_offset_sigma``
     - sigma of 30 samples
     - at most 1.5
     - mV
     - 1.085
     - met
   * - ``block_reset_margin_mismatch``
     - least of 30 samples
     - at least 20
     - ns
     - 31.2
     - met

.. list-table:: Stretch rows, ``signoff run signoff/integrating_sampler.toml`` at commit 38b1a6f, SIGNOFF PASS
   :header-rows: 1

   * - Row
     - Condition
     - Limit
     - Unit
     - tt
     - ss_hot
     - ff_cold
     - Worst
     - Status
   * - ``sine_rejection``
     - cycles 1
     - at least 30
     - dB
     - 50.9
     - 51.4
     - 40.1
     - 40.1
     - met
   * - ``sine_rejection``
     - cycles 4
     - at least 30
     - dB
     - 51.1
     - 44.9
     - 89.2
     - 44.9
     - met
   * - ``pattern_mismatch``
     - least of 30 samples
     - at least 32
     - bits
     - 32
     -
     -
     - 32
     - met
   * - ``ripple_100mv``
     - ripple_phase 0
     - at least 32
     - bits
     - 32
     -
     -
     - 32
     - met
   * - ``ripple_100mv``
     - ripple_phase 0.5
     - at least 32
     - bits
     - 32
     -
     -
     - 32
     - met
   * - ``area``
     - the bounding box of integrating_sampler
     - at most 5000
     - um2
     -
     -
     -
     - 9479.8
     - missed
