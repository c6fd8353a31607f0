AALF step response after the mismatch offset has settled, range B
.param range_level={vdd} amp=0.2 ripple=0 trel=17.578125u settle=12m
.csparam tstop=24.55m tmax=2u twin=0.15m
.include $ROOT/benches/filter_fixture.spice
.include $ROOT/benches/step_run.spice
.end
