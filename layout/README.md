# Converter layout

The converter core (evic and trim_dac) is drawn as one cell, `converter`, by
`layout/converter.py` from the kit's PCells of the SG13_dev library. `make layout` writes
`build/layout/converter.gds`, and `signoff/converter.toml` checks it with DRC, LVS and
capacitance extraction, and runs the trim search on the extracted converter.

![converter layout](converter.png)

The picture is generated from the GDS by `layout/render.py`
(`$PYTHON_EXE layout/render.py build/layout/converter.gds layout/converter.png`).

## Floorplan

Every device sits in a row over a supply rail that carries a tie row. The NMOS block with
the two gate resistors is at the bottom inside a p+ guard ring, and the PMOS block is above
it in one n-well inside an n+ guard ring. Each transistor has its gate bar and drain bar on
top and its sources on the rail or on a source bar. A Metal3 stub runs from every terminal
to a Metal2 track, either over the devices where they are tall enough or in the channel
above the row. The tracks run to Metal3 trunks on the right, and both MIM capacitors lie
over the trunks. The rails end on Metal3 supply straps on the left. The clamp's buffer is
the only NMOS with a terminal on vdd, and its drain reaches vdd through a trunk that meets
the first PMOS rail, which is drawn out to it.

| rows, bottom up | devices |
|---|---|
| resistors | xrgate (48 legs) and xrlead (10 legs) |
| composite | xm1, xnshunt, xnclampref, xnclamp, xnbuf, xnbufsink |
| sink | xnsink in two halves around xnsinkref |
| level, three rows | xm2 and xnreflow, single 2 um fingers |
| follower | xnfollow and xnrefhigh, xncasref and xncas |
| dac_sink | xnsum and xncopy, the code switches |
| drain_mirror | xpdiode, xpout, xpsink, xpclamp, xpoffset |
| dac_mirror | xpdac, xpiout, xpi0 |
| follower_source | xpfollow and the level reference's xpref, xpcasref, xpcas |
| reference, two rows | the DAC's xpref, 16 fingers each |
| dac, seven rows | unit sources with their cascodes |

## Matching

Dummies have every terminal on their rail, so LVS drops them. Rows of a matched group have
the same pitch, so that the group's centroid holds in both directions.

| group | arrangement |
|---|---|
| drain mirror (xpdiode A, xpout B) | dummy, ABBA, xpsink, xpclamp, ABBA, dummy; xpoffset between its own dummies |
| M2 and its level replica (xm2 M, xnreflow R) | RRRR, RMMR, RRRR with a dummy at each row end |
| DAC output mirror | dummy, ABBA, dummy (xnsum A, xncopy B); dummy, ABCCBAABCCBA, dummy (xpdac A, xpiout B, xpi0 C) |
| follower and level reference sources | dummy, FRRF, dummy (xpfollow F, xpref R) |
| sink copy | dummy, xnsink, xnsinkref, xnsink, dummy |

The DAC's 20 unit sources and 5 dummies form a 5 x 5 core inside a ring of dummies. The
positions of every group (B base, 0 to 3 bits, D dummies) sum to the centre.

```
3 2 D 1 3
D B 3 B B
2 3 0 3 2
B D 3 D D
3 1 B 2 3
```

## Rules kept by construction

Each NMOS row has its own substrate tie row, so no N+ area is more than 20 um from a tie
(LU.b). Metal1 rails are 1 um wide and keep 0.3 um to other Metal1. Metal3 stubs and pads
are 0.4 um wide at a 0.65 um pitch, and trunks 0.4 um wide at a 0.7 um pitch, which keeps
the 0.24 um wide-metal spacing. Metal2 tracks are 0.3 um wide.
