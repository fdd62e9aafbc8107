# Corners of a case release configuration without the ss corners

[[corner]]
name = "tt"
lib  = ["build/lib/tt.lib"]

[[corner]]
name = "ff"
lib  = ["build/lib/ff.lib"]

[[corner]]
name = "tt_10y"
lib  = ["build/lib/tt_10y.lib"]

[[corner]]
name = "ff_cdm_10y"
lib  = ["build/lib/ff_cdm_10y.lib"]

[[corner]]
name = "ff_vdm_10y"
lib  = ["build/lib/ff_vdm_10y.lib"]
