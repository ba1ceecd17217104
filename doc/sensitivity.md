# Junction term sensitivity

This page is generated. `bin/pointbias sensitivity` made it with ngspice-45 and the npn13G2 card of the PDK under PDK_ROOT. To change it, change lib/pointbias/sensitivity.tcl and run the command again.

Each run moves one junction term of npn13G2 by 10 % on a patched copy of sg13g2_hbt_mod.lib and simulates one degenerated half with bench/half_twotone.cir. The deck finds the base bias again for each card, so every run has the same collector current.

## Plan point

| quantity | value |
| --- | --- |
| emitters (Nx) | 8 |
| collector current | 11.00 mA |
| collector-emitter voltage | 1.00 V |
| degeneration | 3 ohm |
| source resistance | 50 ohm |
| load resistance | 33 ohm |
| tones | 2.40 and 2.44 GHz |
| corner | typ, 27 C, self-heating off |
| internal B-E voltage | 0.8677 V |
| Cbe | 87.01 fF |
| Cbc | 3.094 fF |

The nominal card gives these figures. The tool's figures come from `pointbias::twotone::predict` on the same card.

| available power per tone | source amplitude | output per tone | IMD3 | tool's IMD3 | gain | tool's gain |
| --- | --- | --- | --- | --- | --- | --- |
| -32 dBm | 15.89 mV | -13.80 dBm | -62.14 dBc | -62.44 dBc | 18.195 dB | 18.238 dB |
| -22 dBm | 50.24 mV | -4.00 dBm | -41.22 dBc | -42.26 dBc | 17.999 dB | 18.060 dB |

## Read-back

Each run reads back the capacitance that its term shapes at the bias point. The expected change is the depletion capacitance of the moved term at the run's own junction voltage, less the nominal one. A run whose change is of the other sign, or more than 10 % from the expected change, fails.

| term | step | capacitance | nominal | change, simulated | change, expected |
| --- | --- | --- | --- | --- | --- |
| CJE | +10 % | Cbe | 87.007 fF | +2.1796 fF | +2.1796 fF |
| CJE | -10 % | Cbe | 87.007 fF | -2.1795 fF | -2.1796 fF |
| PE | +10 % | Cbe | 87.007 fF | -1.0517 fF | -1.0331 fF |
| PE | -10 % | Cbe | 87.007 fF | +1.2905 fF | +1.2629 fF |
| ME | +10 % | Cbe | 87.007 fF | +0.6134 fF | +0.6012 fF |
| ME | -10 % | Cbe | 87.007 fF | -0.5984 fF | -0.5863 fF |
| CJC | +10 % | Cbc | 3.094 fF | +0.3094 fF | +0.3094 fF |
| CJC | -10 % | Cbc | 3.094 fF | -0.3094 fF | -0.3094 fF |
| PC | +10 % | Cbc | 3.094 fF | -0.0033 fF | -0.0033 fF |
| PC | -10 % | Cbc | 3.094 fF | +0.0041 fF | +0.0041 fF |
| MC | +10 % | Cbc | 3.094 fF | +0.0035 fF | +0.0035 fF |
| MC | -10 % | Cbc | 3.094 fF | -0.0035 fF | -0.0035 fF |

## IMD3 and gain

Each change is the run's figure less the nominal run's, in dB, at the same available power per tone. A negative IMD3 change is an improvement.

| term | step | IMD3 at -32 dBm | tool | IMD3 at -22 dBm | tool | gain at -32 dBm | tool | gain at -22 dBm | tool |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| CJE | +10 % | -0.0020 | -0.0004 | -0.0015 | -0.0004 | -0.0005 | -0.0002 | -0.0005 | -0.0002 |
| CJE | -10 % | +0.0021 | +0.0004 | +0.0018 | +0.0004 | +0.0005 | +0.0002 | +0.0005 | +0.0002 |
| PE | +10 % | -0.0029 | -0.0037 | -0.0025 | -0.0038 | -0.0003 | -0.0005 | -0.0003 | -0.0004 |
| PE | -10 % | +0.0041 | +0.0052 | +0.0039 | +0.0053 | +0.0006 | +0.0008 | +0.0005 | +0.0007 |
| ME | +10 % | +0.0018 | +0.0023 | +0.0011 | +0.0023 | +0.0002 | +0.0003 | +0.0002 | +0.0003 |
| ME | -10 % | -0.0017 | -0.0022 | -0.0015 | -0.0023 | -0.0002 | -0.0003 | -0.0002 | -0.0003 |
| CJC | +10 % | +0.0001 | 0.0000 | +0.0058 | 0.0000 | -0.0015 | 0.0000 | -0.0015 | 0.0000 |
| CJC | -10 % | +0.0006 | 0.0000 | -0.0062 | 0.0000 | +0.0014 | 0.0000 | +0.0015 | 0.0000 |
| PC | +10 % | +0.0056 | 0.0000 | -0.0302 | 0.0000 | 0.0000 | 0.0000 | +0.0003 | 0.0000 |
| PC | -10 % | +0.0027 | 0.0000 | +0.0380 | 0.0000 | 0.0000 | 0.0000 | -0.0005 | 0.0000 |
| MC | +10 % | +0.0048 | 0.0000 | +0.0166 | 0.0000 | 0.0000 | 0.0000 | -0.0003 | 0.0000 |
| MC | -10 % | -0.0041 | 0.0000 | -0.0182 | 0.0000 | 0.0000 | 0.0000 | +0.0003 | 0.0000 |

At -32 dBm, IMD3 moves most for PC +10 % (+0.0056 dB).
At -32 dBm, gain moves most for CJC +10 % (-0.0015 dB).
At -22 dBm, IMD3 moves most for PC -10 % (+0.0380 dB).
At -22 dBm, gain moves most for CJC +10 % (-0.0015 dB).
