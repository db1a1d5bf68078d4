Made by ``make trim-record`` on 3ab17ab (ss_cold, ss_hot, ff_hot and the 16 samples, 2026-12-20) and the core configuration of the clean-clone CI run of 3ab17ab (tt) (extracted core) and written by calquad/trimrecord.py; do not edit.

.. list-table::
   :header-rows: 1

   * - Run
     - Untrimmed (dBc)
     - Trimmed (dBc)
     - -20 C, 1.98 V (dBc)
     - 85 C, 1.62 V (dBc)
     - TRI
     - TRQ
     - Trim gain
   * - ff_hot
     - -71.3
     - -81.3
     - 
     - 
     - 32
     - 33
     - 0.897
   * - ss_cold
     - -62.5
     - -87.8
     - 
     - 
     - 31
     - 29
     - 0.926
   * - ss_hot
     - -64.6
     - -83.8
     - 
     - 
     - 31
     - 30
     - 0.899
   * - tt
     - -74.4
     - -77.5
     - 
     - 
     - 32
     - 33
     - 0.905
   * - tt sample 1
     - -73.0
     - -85.5
     - -76.0
     - -66.5
     - 32
     - 33
     - 0.901
   * - tt sample 2
     - -72.0
     - -81.8
     - -78.6
     - -65.8
     - 32
     - 33
     - 0.907
   * - tt sample 3
     - -75.3
     - -81.9
     - -76.8
     - -65.1
     - 32
     - 33
     - 0.910
   * - tt sample 4
     - -75.2
     - -76.7
     - -69.2
     - -65.8
     - 33
     - 32
     - 0.898
   * - tt sample 5
     - -74.3
     - -74.3
     - -69.2
     - -68.2
     - 32
     - 32
     - 0.892
   * - tt sample 6
     - -71.3
     - -77.7
     - -79.5
     - -64.2
     - 33
     - 33
     - 0.895
   * - tt sample 7
     - -72.6
     - -80.4
     - -74.9
     - -66.5
     - 32
     - 33
     - 0.907
   * - tt sample 8
     - -73.5
     - -79.5
     - -80.0
     - -65.2
     - 32
     - 33
     - 0.913
   * - tt sample 9
     - -76.2
     - -76.2
     - -69.5
     - -68.7
     - 32
     - 32
     - 0.889
   * - tt sample 10
     - -71.4
     - -77.1
     - -75.9
     - -66.2
     - 32
     - 33
     - 0.895
   * - tt sample 11
     - -72.6
     - -77.5
     - -83.4
     - -65.2
     - 32
     - 33
     - 0.890
   * - tt sample 12
     - -92.8
     - -92.8
     - -72.4
     - -66.3
     - 32
     - 32
     - 0.904
   * - tt sample 13
     - -72.5
     - -79.4
     - -79.3
     - -65.6
     - 32
     - 33
     - 0.917
   * - tt sample 14
     - -70.7
     - -76.8
     - -76.9
     - -64.4
     - 33
     - 33
     - 0.898
   * - tt sample 15
     - -70.7
     - -78.2
     - -69.9
     - -68.6
     - 33
     - 32
     - 0.907
   * - tt sample 16
     - -75.6
     - -75.6
     - -82.2
     - -64.2
     - 32
     - 33
     - 0.891

Over the 16 samples the kept codes run from 32 to 33 (TRI) and from 32 to 33 (TRQ); the worst trimmed feedthrough is -74.3 dBc and the worst held one -64.2 dBc.
