AALF step response, range B
.param range_level={vdd} amp=0.2 ripple=0 trel=17.578125u settle=0
.csparam tstop=12.55m tmax=2u twin=0.15m
.include $ROOT/benches/filter_fixture.spice
.include $ROOT/benches/step_run.spice
.end
