AALF step response, range A
.param range_level=0 amp=0.2 ripple=0 trel=17.578125u settle=0
.csparam tstop=3.15m tmax=0.5u twin=0.15m
.include $ROOT/benches/filter_fixture.spice
.include $ROOT/benches/step_run.spice

* chgtol 1e-13 raises each step's charge error floor to 0.1 fC, which cuts the time points by a third
* and leaves corner and gain unchanged. It stopped 2 of 3 settled mismatch steps and the range B step
* at tt, so only this step takes it.
.option chgtol=1e-13
.end
