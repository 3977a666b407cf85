# Noise budget stops at ff_cold

At ff_cold the .noise run of the pulse gate at one bias point of the cycle returns NaN for the thermal noise of the
evaluate foot device, so the budget cannot finish and the jitter row is not measured at that corner (blocks bench in
both CI rehearsals). The blocks bench now reports the failure and keeps its other rows, so the jitter row fails as
unmeasured instead of taking the whole bench with it. The cause inside the device model is not found yet, and the
row stays pending.
