# clockgen's ready pass device holds VDDH on its gate

In operation pdhb sits at VDDH, and it is the gate of the hv NMOS pass device XN19 of
clockgen's wake-up sense, whose bulk is vss and whose source and drain sit at 0 V or vdd.
hv_oxide reads 3.000, 3.300 and 3.600 V from its gate to its bulk at slow, tt and fast, and
2.28 V from its gate to its channel at fast (`signoff sim signoff/segdom.toml hv_oxide`,
schematic). The specification allows VDDH across an oxide only in the VDDH level shifters
and drivers, and XN19 is neither. The row hv_oxide_clockgen is missed at fast and met only
at its limit at tt.

Nothing was tried here, because clockgen is outside this change. XN19 only needs pdhb as a
logic level, so a copy of pdhb at vdd would keep its oxide within vdd.

XP5 (1.34 V at fast) and XN17 (1.32 V at fast) are well inside the limit. The pdh level
shifter and drivers (XN10 to XN16, XP11 to XP16) are the specification's exception and are
not read. Of those, XN10 to XN16 are 0.45 um long and XP13 to XP16 0.4 um, shorter than the
lengths that the process specification rates for 3.3 V (0.6 um NMOS, 0.5 um PMOS), while
they hold VDDH.
