AALF step response, range A
.param range_level=0 amp=0.2 ripple=0 trel=17.578125u settle=0
.csparam tstop=3.15m tmax=0.5u twin=0.15m
.include $ROOT/benches/filter_fixture.spice
.include $ROOT/benches/step_run.spice
.end
