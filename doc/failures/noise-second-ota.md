# Noise of the first OTA and the second

The first OTA missed the noise row by up to 2.9 times, because the gain boosters on its uncascoded pair turned
their own input noise into output current through the pair's gds and drain capacitance. The second OTA
cascodes the pair, takes 130 uA of each side's 160 uA into a bleed at the pair drain, where a current source
has 0.35 to 0.7 V and runs quietly in strong inversion, moves the CMFB onto a part of the tail, where its noise
is common mode, and keeps its boosters but on a folding node that carries neither the pair's gds nor the
CMFB sinks.

The tables list the ten largest sources of the amplification-phase noise, input-referred, at each OTA's worst
condition of the noise row. They come from the noise bench (`signoff sim signoff/mikrosettle.toml noise
--corner ff_cold --at vdd=...`, schematic), whose post script prints them into post.log. The noise is an
estimate from .noise of each phase. Units of a repeated device are summed.

## First OTA, ff, 125 C, 1.98 V

The row read 432.9 uV. The open p1 switches were then integrated from 1 Hz, and they are not in this list.

| source | units | uV | of it flicker, uV |
|---|---|---|---|
| booster amplifier MBAP | 1 | 239.0 | 200.6 |
| booster amplifier MBAN | 1 | 238.9 | 200.6 |
| booster load MBLP | 1 | 106.8 | 8.9 |
| booster load MBLN | 1 | 106.6 | 8.9 |
| level-shift diode MBDP | 1 | 88.4 | 33.3 |
| level-shift diode MBDN | 1 | 88.2 | 33.3 |
| folding sinks M11 | 12 | 59.9 | 31.9 |
| folding sinks M12 | 12 | 59.7 | 31.9 |
| booster source MBSP | 1 | 55.6 | 5.2 |
| booster source MBSN | 1 | 55.5 | 5.2 |

## Second OTA, ff, 125 C, 1.62 V

The row reads 139.3 uV. The open p1 switches are counted over one p2 and come to 0.3 uV.

| source | units | uV | of it flicker, uV |
|---|---|---|---|
| folding sinks M11 | 11 | 42.8 | 10.2 |
| folding sinks M12 | 11 | 42.6 | 10.2 |
| bleed MKP | 13 | 26.7 | 8.3 |
| bleed MKN | 13 | 26.5 | 8.3 |
| input pair M2 | 1 | 26.4 | 10.2 |
| input pair M1 | 1 | 26.4 | 10.2 |
| load M5 | 4 | 17.9 | 1.5 |
| load M6 | 4 | 17.8 | 1.5 |
| level-shift source MBSP | 1 | 14.8 | 1.3 |
| level-shift source MBSN | 1 | 14.8 | 1.3 |

The folding sinks are still the largest term. They sit at 0.12 to 0.19 V, where a long NMOS current source in
weak or moderate inversion gives about 1.3 times the shot noise of its current, so only a smaller current
helps, which is what the bleed buys. The frozen p1 charge (95 uV here) and the switches (about 22 uV) are the
fixed part of the figure.
