# Test case: the first cut's record of a signoff run, in the form that python -m lynx.trust record writes
run = "the first cut's signoff run of the test case"
verdict = "FAIL"
checks = { lvs = "pass", spec = "open" }

[random_offset]
unit = "mV"
tt = 7.0
tt_cold = 7.0
tt_hot = 7.0
ss_cold = 7.0
ss_hot = 7.0
ff_cold = 7.0
ff_hot = 7.0

[systematic_offset]
unit = "mV"
tt = 0.05
tt_cold = 0.05
tt_hot = 0.05
ss_cold = 0.05
ss_hot = 0.05
ff_cold = 0.05
ff_hot = 0.05

[delay]
unit = "ps"
tt = 600.0
tt_cold = 600.0
tt_hot = 600.0
ss_cold = 600.0
ss_hot = 600.0
ff_cold = 600.0
ff_hot = 600.0

[noise]
unit = "mV"
tt = 0.35
tt_cold = 0.35
tt_hot = 0.35
ss_cold = 0.35
ss_hot = 0.35
ff_cold = 0.35
ff_hot = 0.35

[energy]
unit = "fJ"
tt = 280.0
tt_cold = 280.0
tt_hot = 280.0
ss_cold = 280.0
ss_hot = 280.0
ff_cold = 280.0
ff_hot = 280.0

[area]
unit = "um2"
"every corner" = 286.0
