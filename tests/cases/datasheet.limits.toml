kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 0

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = 70

[[spec]]
name = "conversion"
figure = "conversion.error_mv"
max = 2
unit = "mV"
at = {vin_dc = [-0.6, 0.6]}
about = "decoded DC error"

[[spec]]
name = "offset_trimmed"
figure = "trim.offset_trimmed_mv"
min = -1
max = 1
unit = "mV"
samples = 3
about = "offset after trim"

[[spec]]
name = "margin"
figure = "ota1_loop.dm_phase_margin_deg"
min = 60
unit = "deg"
about = "loop phase margin"

[[spec]]
name = "wakeup_stretch"
figure = "wakeup.wakeup_us"
max = 40
unit = "us"
stretch = true
about = "transistors"

[[spec]]
name = "wakeup"
figure = "wakeup.wakeup_us"
max = 100
unit = "us"
about = "wake-up time"

[[spec]]
name = "sndr"
figure = "model_sndr.sndr_db"
min = 68
unit = "dB"
about = "model"
