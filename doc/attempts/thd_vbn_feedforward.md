# THD, attempt: common-mode feedforward into vbn

The second OTA's tail current follows its inputs' common mode, (w1 + vout)/2, through the tail's output conductance and through the tails' coupling into vbn. A vbn that moves the other way by a small fraction of that common mode holds the tail current instead.

## Ideal source

Change: the section's vbn driven from the bias cell's vbn (held by an ideal 1 uF) minus k times the common mode of w1 and vout about vcm, by a behavioural source.

Run: the thd bench of signoff/nosvdba.toml without mismatch, as `signoff sim` wrote its decks on commit ddfc21e, edited by hand and run by ngspice.

| k | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0 (ideal vbn) | | -45.43 | | | |
| 0.01 | -53.65 | -51.62 | -51.68 | -52.21 | -56.28 |
| 0.02 | -53.10 | -52.12 | -56.10 | -49.84 | -61.16 |
| 0.03 | -46.80 | -45.57 | -51.32 | -44.45 | -51.12 |

THD in dB. The best k lies between 0.01 and 0.02 at every corner, and HD3 then limits THD at ss_cold.

## Capacitive coupling

Change: with one vbn capacitor per section, an ideal unity-gain inverter of the same common mode coupled into vbn through a capacitor Cc.

Run: as above, ss_cold, on the deck with the section's capacitor.

| Cc (pF) | THD (dB) | HD2 (dB) |
|---|---|---|
| 1 | -49.40 | -50.57 |
| 2 | -55.33 | -66.79 |
| 3 | -51.27 | -53.25 |
| 4 | -46.31 | -46.84 |

## Transistors

Change: two NMOS (w=3u l=10u) with their gates at w1 and vout and their drains on one PMOS diode (w=12u l=2u ng=2), about 15 uA from vdd, coupled into vbn through an ideal 3.2 pF. The stage's gain is -0.60 to -0.67 over corners and supply ends (devices alone, 2 MHz). With a sixth of that current the diode's output pole with Cc falls near f0, and the same stage gives only -45.56 dB at ss_cold.

Run: as above, on the deck with the section's capacitor. The cascade carries one stage per section on the shared vbn.

| top | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| biquad THD (dB) | -52.08 | -51.58 | -50.99 | -49.15 | -54.89 |
| biquad HD2 (dB) | -53.13 | -53.86 | -51.11 | -49.96 | -55.32 |
| cascade THD (dB) | | -47.61 | | | |
| mid HD2 (dB) | | -49.84 | | | |

Result: the only lever found that takes a section past -46 dB at ss_cold without touching the drawn cells. Not kept yet. It adds about 15 uA and about 180 fF of gate load on w1 and on vout, and the cascade takes 4/3 of the biquad's coupling because three capacitors are shared by two stages. Before it goes in, Cc has to be a cap_cmim with its bottom plate on vbn, the cascade has to be run at every corner, and the stability, noise, psrr, power, modes, kick and start-up benches have to pass with it.
