| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| voltage gain 2*v(OUT)/v(S) at 10 MHz from a 50 ohm source, pad and comparator load | at least 18 | 20.679 | dB | ff_cold | 20.679 | 21.853 | met |
| voltage gain 2*v(OUT)/v(S) in each of 10 fixed-seed mismatch samples | at least 18 | 21.297 | dB | tt sample 1 | 21.297 | 21.369 | met |
| upper -3 dB edge of 2*v(OUT)/v(S) | at least 500 | 1276.5 | MHz | ss_hot | 1276.5 | 1848.4 | met |
| largest rise of 2*v(OUT)/v(S) above its 10 MHz value, 10 MHz to 5 GHz | at most 1 | 0 | dB | tt | 0 | 0 | met |
| worst input reflection against 50 ohm, 1 MHz to 500 MHz | at most -10 | -12.019 | dB | ss_hot | -18.118 | -12.019 | met |
| noise figure at 100 MHz from .noise, source noise referred to 290 K | at most 5 | 4.4323 | dB | ss_hot | 2.9152 | 4.4323 | met |
| DC supply current from VDD | at most 6 | 5.163 | mA | ff_cold | 4.3887 | 5.163 | met |
| voltage gain 2*v(OUT)/v(S) with the driver 50 mV either side of the quiescent input | at least 18 | 18.519 | dB | ff_cold offset=-0.05 vdd=1.71 | 18.519 | 23.06 | met |
| drain-source voltage of the cascode M2 at the ends of the driver window | at least 0.3 | 0.3695 | V | ss_hot offset=0.05 vdd=1.89 | 0.3695 | 0.97244 | met |
| source-drain voltage of the load MP at the ends of the driver window | at least 0.35 | 0.43877 | V | ff_cold offset=-0.05 vdd=1.71 | 0.43877 | 1.2448 | met |
