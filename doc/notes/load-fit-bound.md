# A load-fit bound that stopped the model under the bias fault

## What was seen

A bound was added to the model's peaked-load fit: a fit that missed its step by more than 5% of the stage's limiter swing, rms, stopped the model bench. The normal runs passed it (3.5% at worst, the output stage at tt). In the clean-clone CI run at fa0ca07 the bias fault's rerun then failed: at tt, ss_cold and ff_cold the output stage's fit missed by 3.78 to 4.61 mV rms against a limiter swing of 74 to 80 mV, so the model bench exited with an error there, and signoff counted the fault as not caught (eye_model_long gave no value at three corners).

## Cause

With the fixed bias leg at a tenth of its width, the output tail carries about a third of its current and the output stage no longer limits. Its step is then set by the predriver's peaked swing passed on linearly, 242 to 340 mV peak to peak, 2.8 to 4.3 times its limiter swing at the corners where both were printed. Measured against the step that it fits, the fit missed by 1.4%, as good as in the normal runs (0.19 to 1.50%). The bound was normalised to the wrong quantity.

## Fix

The load fit is judged against its step's own peak to peak: more than 2.5% rms fails the run. The limiter fit keeps its bound of 5% of its swing. `signoff run signoff/bayside_mux.toml --only faults` at the fix caught both circuit faults with the figures of the release run (div2_hold -3.86 mV at ff_cold, eye_model_long 104.99 mV at ss_bcs_cold).
