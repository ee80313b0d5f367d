# Test case: a design point's [sizer] table as lynx size latch writes it, without its devices

[sizer]
calibration = "the study runs of the test case"
margins = { offset_mv = 1.5, delay_ps = 1.4, noise_mv = 1.2, energy_fj = 1.4, area_um2 = 1.0 }
predicted = { tt = { offset_mv = 4.0, delay_ps = 400.0, noise_mv = 0.4, energy_fj = 200.0, area_um2 = 280.0, ck2_rule = 0.05, reset_rule = 0.6 }, tt_cold = { offset_mv = 4.0, delay_ps = 400.0, noise_mv = 0.4, energy_fj = 200.0, area_um2 = 280.0, ck2_rule = 0.05, reset_rule = 0.6 }, tt_hot = { offset_mv = 4.0, delay_ps = 400.0, noise_mv = 0.4, energy_fj = 200.0, area_um2 = 280.0, ck2_rule = 0.05, reset_rule = 0.6 }, ss_cold = { offset_mv = 4.0, delay_ps = 400.0, noise_mv = 0.4, energy_fj = 200.0, area_um2 = 280.0, ck2_rule = 0.05, reset_rule = 0.6 }, ss_hot = { offset_mv = 4.0, delay_ps = 450.0, noise_mv = 0.4, energy_fj = 200.0, area_um2 = 280.0, ck2_rule = 0.05, reset_rule = 0.6 }, ff_cold = { offset_mv = 4.0, delay_ps = 400.0, noise_mv = 0.4, energy_fj = 200.0, area_um2 = 280.0, ck2_rule = 0.05, reset_rule = 0.6 }, ff_hot = { offset_mv = 4.5, delay_ps = 400.0, noise_mv = 0.4, energy_fj = 200.0, area_um2 = 280.0, ck2_rule = 0.05, reset_rule = 0.6 } }
