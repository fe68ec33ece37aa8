Verilog-A model
===============

Settling against step and load
------------------------------

.. begin model-settling, written by model/records.py (make model-settling)

From the model, with the parameters of the model bench run ``signoff sim signoff/akamux.toml model --corner typ --out /tmp/run_model/typ -j 1`` at commit 6657156 with uncommitted changes.

+-----------+-----------------+-----------------+-----------------+-----------------+
| load (pF) | 0.1 V step (us) | 0.3 V step (us) | 0.6 V step (us) | 1.2 V step (us) |
+===========+=================+=================+=================+=================+
| 5         | 0.247 / 0.246   | 0.297 / 0.295   | 0.366 / 0.360   | 0.506 / 0.492   |
+-----------+-----------------+-----------------+-----------------+-----------------+
| 10        | 0.228 / 0.227   | 0.275 / 0.272   | 0.344 / 0.337   | 0.483 / 0.469   |
+-----------+-----------------+-----------------+-----------------+-----------------+
| 20        | 0.258 / 0.258   | 0.305 / 0.302   | 0.373 / 0.366   | 0.513 / 0.499   |
+-----------+-----------------+-----------------+-----------------+-----------------+
| 30        | 0.285 / 0.284   | 0.324 / 0.321   | 0.391 / 0.384   | 0.531 / 0.516   |
+-----------+-----------------+-----------------+-----------------+-----------------+

.. end model-settling

Supply rejection
----------------

.. begin model-psrr, written by model/records.py (make model-psrr)

From the model, with the parameters of the model bench run ``signoff sim signoff/akamux.toml model --corner typ --out /tmp/run_model/typ -j 1`` at commit 6657156 with uncommitted changes.

+-----------+-------+--------+-------+--------+---------+-------+--------+---------+------------------+
| input (V) | 10 Hz | 100 Hz | 1 kHz | 10 kHz | 100 kHz | 1 MHz | 10 MHz | 100 MHz | worst to 100 kHz |
+===========+=======+========+=======+========+=========+=======+========+=========+==================+
| 0.2       | 71.8  | 71.8   | 71.7  | 68.2   | 50.7    | 30.8  | 19.6   | 34.8    | 50.7             |
+-----------+-------+--------+-------+--------+---------+-------+--------+---------+------------------+
| 0.8       | 71.8  | 71.8   | 71.7  | 68.2   | 50.7    | 30.8  | 19.6   | 34.8    | 50.7             |
+-----------+-------+--------+-------+--------+---------+-------+--------+---------+------------------+
| 1.4       | 71.8  | 71.8   | 71.7  | 68.2   | 50.7    | 30.8  | 19.6   | 34.8    | 50.7             |
+-----------+-------+--------+-------+--------+---------+-------+--------+---------+------------------+

.. end model-psrr

Trim scan
---------

.. begin model-trim-scan, written by model/records.py (make model-trim-scan)

From the model, with the parameters of the model bench run ``signoff sim signoff/akamux.toml model --corner typ --out /tmp/run_model/typ -j 1`` at commit 6657156 with uncommitted changes.

+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| code | bits   | ch0 0.2 V | ch1 1.4 V | ch2 0.6 V | ch3 1 V | ch4 0.35 V | ch5 1.25 V | ch6 0.8 V | ch7 0.5 V |
+======+========+===========+===========+===========+=========+============+============+===========+===========+
| 0    | 000000 | +7.908    | +7.905    | +7.907    | +7.906  | +7.907     | +7.905     | +7.906    | +7.907    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 1    | 000001 | +7.652    | +7.649    | +7.651    | +7.650  | +7.652     | +7.650     | +7.651    | +7.651    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 2    | 000010 | +7.396    | +7.393    | +7.395    | +7.394  | +7.396     | +7.394     | +7.395    | +7.396    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 3    | 000011 | +7.141    | +7.138    | +7.140    | +7.139  | +7.140     | +7.138     | +7.139    | +7.140    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 4    | 000100 | +6.885    | +6.882    | +6.884    | +6.883  | +6.885     | +6.882     | +6.883    | +6.884    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 5    | 000101 | +6.629    | +6.626    | +6.628    | +6.627  | +6.629     | +6.627     | +6.628    | +6.628    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 6    | 000110 | +6.373    | +6.371    | +6.372    | +6.372  | +6.373     | +6.371     | +6.372    | +6.373    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 7    | 000111 | +6.118    | +6.115    | +6.117    | +6.116  | +6.117     | +6.115     | +6.116    | +6.117    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 8    | 001000 | +5.862    | +5.859    | +5.861    | +5.860  | +5.862     | +5.860     | +5.861    | +5.861    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 9    | 001001 | +5.606    | +5.603    | +5.605    | +5.604  | +5.606     | +5.604     | +5.605    | +5.606    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 10   | 001010 | +5.351    | +5.348    | +5.350    | +5.349  | +5.350     | +5.348     | +5.349    | +5.350    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 11   | 001011 | +5.095    | +5.092    | +5.094    | +5.093  | +5.094     | +5.092     | +5.093    | +5.094    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 12   | 001100 | +4.839    | +4.836    | +4.838    | +4.837  | +4.839     | +4.837     | +4.838    | +4.838    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 13   | 001101 | +4.583    | +4.581    | +4.582    | +4.582  | +4.583     | +4.581     | +4.582    | +4.583    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 14   | 001110 | +4.328    | +4.325    | +4.327    | +4.326  | +4.327     | +4.325     | +4.326    | +4.327    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 15   | 001111 | +4.072    | +4.069    | +4.071    | +4.070  | +4.072     | +4.069     | +4.071    | +4.071    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 16   | 010000 | +3.816    | +3.813    | +3.815    | +3.814  | +3.816     | +3.814     | +3.815    | +3.816    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 17   | 010001 | +3.561    | +3.558    | +3.560    | +3.559  | +3.560     | +3.558     | +3.559    | +3.560    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 18   | 010010 | +3.305    | +3.302    | +3.304    | +3.303  | +3.304     | +3.302     | +3.303    | +3.304    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 19   | 010011 | +3.049    | +3.046    | +3.048    | +3.047  | +3.049     | +3.047     | +3.048    | +3.048    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 20   | 010100 | +2.793    | +2.791    | +2.792    | +2.791  | +2.793     | +2.791     | +2.792    | +2.793    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 21   | 010101 | +2.538    | +2.535    | +2.537    | +2.536  | +2.537     | +2.535     | +2.536    | +2.537    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 22   | 010110 | +2.282    | +2.279    | +2.281    | +2.280  | +2.282     | +2.279     | +2.281    | +2.281    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 23   | 010111 | +2.026    | +2.023    | +2.025    | +2.024  | +2.026     | +2.024     | +2.025    | +2.025    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 24   | 011000 | +1.770    | +1.768    | +1.770    | +1.769  | +1.770     | +1.768     | +1.769    | +1.770    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 25   | 011001 | +1.515    | +1.512    | +1.514    | +1.513  | +1.514     | +1.512     | +1.513    | +1.514    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 26   | 011010 | +1.259    | +1.256    | +1.258    | +1.257  | +1.259     | +1.257     | +1.258    | +1.258    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 27   | 011011 | +1.003    | +1.001    | +1.002    | +1.001  | +1.003     | +1.001     | +1.002    | +1.003    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 28   | 011100 | +0.748    | +0.745    | +0.747    | +0.746  | +0.747     | +0.745     | +0.746    | +0.747    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 29   | 011101 | +0.492    | +0.489    | +0.491    | +0.490  | +0.492     | +0.489     | +0.490    | +0.491    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 30   | 011110 | +0.236    | +0.233    | +0.235    | +0.234  | +0.236     | +0.234     | +0.235    | +0.235    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 31   | 011111 | -0.020    | -0.022    | -0.020    | -0.021  | -0.020     | -0.022     | -0.021    | -0.020    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 32   | 100000 | -0.275    | -0.278    | -0.276    | -0.277  | -0.276     | -0.278     | -0.277    | -0.276    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 33   | 100001 | -0.531    | -0.534    | -0.532    | -0.533  | -0.531     | -0.533     | -0.532    | -0.532    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 34   | 100010 | -0.787    | -0.790    | -0.788    | -0.789  | -0.787     | -0.789     | -0.788    | -0.787    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 35   | 100011 | -1.042    | -1.045    | -1.043    | -1.044  | -1.043     | -1.045     | -1.044    | -1.043    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 36   | 100100 | -1.298    | -1.301    | -1.299    | -1.300  | -1.299     | -1.301     | -1.300    | -1.299    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 37   | 100101 | -1.554    | -1.557    | -1.555    | -1.556  | -1.554     | -1.556     | -1.555    | -1.555    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 38   | 100110 | -1.810    | -1.812    | -1.811    | -1.811  | -1.810     | -1.812     | -1.811    | -1.810    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 39   | 100111 | -2.065    | -2.068    | -2.066    | -2.067  | -2.066     | -2.068     | -2.067    | -2.066    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 40   | 101000 | -2.321    | -2.324    | -2.322    | -2.323  | -2.321     | -2.323     | -2.322    | -2.322    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 41   | 101001 | -2.577    | -2.580    | -2.578    | -2.579  | -2.577     | -2.579     | -2.578    | -2.577    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 42   | 101010 | -2.832    | -2.835    | -2.833    | -2.834  | -2.833     | -2.835     | -2.834    | -2.833    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 43   | 101011 | -3.088    | -3.091    | -3.089    | -3.090  | -3.089     | -3.091     | -3.090    | -3.089    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 44   | 101100 | -3.344    | -3.347    | -3.345    | -3.346  | -3.344     | -3.346     | -3.345    | -3.345    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 45   | 101101 | -3.600    | -3.602    | -3.601    | -3.602  | -3.600     | -3.602     | -3.601    | -3.600    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 46   | 101110 | -3.855    | -3.858    | -3.856    | -3.857  | -3.856     | -3.858     | -3.857    | -3.856    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 47   | 101111 | -4.111    | -4.114    | -4.112    | -4.113  | -4.111     | -4.114     | -4.112    | -4.112    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 48   | 110000 | -4.367    | -4.370    | -4.368    | -4.369  | -4.367     | -4.369     | -4.368    | -4.367    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 49   | 110001 | -4.623    | -4.625    | -4.623    | -4.624  | -4.623     | -4.625     | -4.624    | -4.623    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 50   | 110010 | -4.878    | -4.881    | -4.879    | -4.880  | -4.879     | -4.881     | -4.880    | -4.879    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 51   | 110011 | -5.134    | -5.137    | -5.135    | -5.136  | -5.134     | -5.136     | -5.135    | -5.135    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 52   | 110100 | -5.390    | -5.392    | -5.391    | -5.392  | -5.390     | -5.392     | -5.391    | -5.390    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 53   | 110101 | -5.645    | -5.648    | -5.646    | -5.647  | -5.646     | -5.648     | -5.647    | -5.646    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 54   | 110110 | -5.901    | -5.904    | -5.902    | -5.903  | -5.901     | -5.904     | -5.903    | -5.902    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 55   | 110111 | -6.157    | -6.160    | -6.158    | -6.159  | -6.157     | -6.159     | -6.158    | -6.158    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 56   | 111000 | -6.413    | -6.415    | -6.413    | -6.414  | -6.413     | -6.415     | -6.414    | -6.413    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 57   | 111001 | -6.668    | -6.671    | -6.669    | -6.670  | -6.669     | -6.671     | -6.670    | -6.669    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 58   | 111010 | -6.924    | -6.927    | -6.925    | -6.926  | -6.924     | -6.926     | -6.925    | -6.925    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 59   | 111011 | -7.180    | -7.183    | -7.181    | -7.182  | -7.180     | -7.182     | -7.181    | -7.180    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 60   | 111100 | -7.435    | -7.438    | -7.436    | -7.437  | -7.436     | -7.438     | -7.437    | -7.436    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 61   | 111101 | -7.691    | -7.694    | -7.692    | -7.693  | -7.691     | -7.694     | -7.693    | -7.692    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 62   | 111110 | -7.947    | -7.950    | -7.948    | -7.949  | -7.947     | -7.949     | -7.948    | -7.948    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+
| 63   | 111111 | -8.203    | -8.205    | -8.204    | -8.204  | -8.203     | -8.205     | -8.204    | -8.203    |
+------+--------+-----------+-----------+-----------+---------+------------+------------+-----------+-----------+

.. end model-trim-scan
