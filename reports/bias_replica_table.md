Written by studies/bias_replica/run, 2 decks of 100 replicas per row, each fed 1e-9 A.

| Replica | Corner | vg without mismatch (V) | Mean shift of vg, ngspice (mV) | Hand model (mV) | Sigma of vg, ngspice (mV) | Hand model (mV) | Median device current, ngspice | Worst of 40, ngspice | Hand model median | Hand model worst of 40 |
|---|---|---|---|---|---|---|---|---|---|---|
| 4 x finger | ss_cold | 0.5577 | -29.2 | -31.5 | 37.5 | 35.0 | 0.307 | 0.008 | 0.306 | 0.014 |
| 4 x finger | tt | 0.3823 | -22.9 | -24.7 | 35.1 | 32.5 | 0.528 | 0.056 | 0.532 | 0.077 |
| 4 x finger | ff_hot | 0.2315 | -18.1 | -20.2 | 32.2 | 30.1 | 0.650 | 0.139 | 0.668 | 0.157 |
| 4 x stack of 4 | ss_cold | 0.6207 | 15.7 | 12.4 | 18.9 | 19.1 | 1.947 | 0.393 | 1.660 | 0.333 |
| 4 x stack of 4 | tt | 0.4536 | 15.1 | 12.3 | 17.4 | 17.4 | 1.543 | 0.571 | 1.402 | 0.535 |
| 4 x stack of 4 | ff_hot | 0.3094 | 14.0 | 11.2 | 16.2 | 16.4 | 1.392 | 0.667 | 1.270 | 0.641 |
| 16 x finger | ss_cold | 0.5238 | -47.5 | -46.1 | 22.4 | 22.2 | 0.163 | 0.021 | 0.158 | 0.021 |
| 16 x finger | tt | 0.3353 | -35.8 | -34.1 | 19.2 | 18.6 | 0.403 | 0.116 | 0.398 | 0.129 |
| 16 x finger | ff_hot | 0.1756 | -27.7 | -26.6 | 16.4 | 16.0 | 0.576 | 0.256 | 0.558 | 0.268 |
| 16 x stack of 4 | ss_cold | 0.5845 | 9.4 | 8.8 | 10.4 | 10.8 | 1.505 | 0.556 | 1.456 | 0.572 |
| 16 x stack of 4 | tt | 0.4041 | 10.7 | 10.6 | 9.2 | 9.2 | 1.367 | 0.817 | 1.344 | 0.797 |
| 16 x stack of 4 | ff_hot | 0.2482 | 10.4 | 10.2 | 8.5 | 8.4 | 1.271 | 0.903 | 1.257 | 0.862 |
