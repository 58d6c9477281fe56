# Tail headroom at slow_cold

lo_bias was first set for pairs at 0.19 mA per Nx = 1 unit, but both pairs run 0.75 mA per unit, so their VBE is about 36 mV higher than the bias assumed. With the 15 ohm tail isolation in place the buffer tail sink would have had under 0.25 V at slow_cold. Fix: the offset resistors of vb_in and vb_buf went from 3.97 to 4.5 kohm, which raises both outputs by 50 mV. The sinks now keep 0.284 V (buffer tail), 0.278 V (input tail) and 0.269 V (followers) at slow_cold.
