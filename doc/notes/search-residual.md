# Search residual not centred

## 1. Finding
The sign-magnitude search decides the sign at zero trim and then keeps each magnitude bit while the comparator still decides as at zero trim. Its residual therefore lies on the side of the comparator's own offset, up to one whole step: in trim steps, a comparator with offset x keeps floor(|x|), as the logic bench (benches/logic/logic_tb.sv) expects.

## 2. Why a fixed half unit does not centre it
Half a trim unit switched on one side during calibration only shifts every comparator the same way. For offsets on one side the residual becomes at most half a step; for the other side it grows to up to one and a half steps. Centring this search needs the half unit on the side opposite to the sign found, which would need a decoded sign at every latch, or a search that rounds to the nearest code in the logic, whose own bench then changes with it.

## 3. Status
Neither was done. The residual stays within one step (1.4 mV at ss_hot) on the offset's side, which the 20-seed, cold and sag runs carry in their figures.
