# Corners of a case release configuration, every one with its library

[[corner]]
name = "tt"
lib  = ["build/lib/tt.lib"]

[[corner]]
name = "ss"
lib  = ["build/lib/ss.lib"]

[[corner]]
name = "ff"
lib  = ["build/lib/ff.lib"]

[[corner]]
name = "tt_10y"
lib  = ["build/lib/tt_10y.lib"]

[[corner]]
name = "ss_cdm_10y"
lib  = ["build/lib/ss_cdm_10y.lib"]

[[corner]]
name = "ss_vdm_10y"
lib  = ["build/lib/ss_vdm_10y.lib"]

[[corner]]
name = "ff_cdm_10y"
lib  = ["build/lib/ff_cdm_10y.lib"]

[[corner]]
name = "ff_vdm_10y"
lib  = ["build/lib/ff_vdm_10y.lib"]
