# Controller

The controller (txpll_ctrl) is not built yet. This page holds the rules it must follow, so that the logic bench can test them when it is written. Each rule that comes from a failing case found on the plan is marked with its row in the design review table.

## Clocks and reset

The controller runs on fb, and its register port runs on the reference clock. The fb-domain logic is reset asynchronously whenever en or rst_n is low, and the reset is released synchronously to fb. The register block is reset by rst_n alone, so that its settings survive a power-down through en. Taking en low therefore clears lock, sets pump_en low and preset high, and a later rise of en runs the whole power-up sequence again (review case R2-4).

## Reference detection and holdover

ref_present is a toggle of the reference divided by 8, synchronised into the fb domain. The loss-of-reference gate is armed only in lock. It samples dnreq on the falling edge of fb, and when dnreq is still high there it drops pump_en and freezes the band. On entry to holdover the reference detector is cleared, and holdover ends after two new toggles of the divided reference. A single missing reference edge then leads back to re-acquisition within a few reference cycles, instead of waiting for a fall of ref_present that never comes (review case R2-3).

The model takes the limited pump pulse width and the charge of the missing-edge pulse from the pfd bench at the same corner, and it must fail when either figure is absent (review case R2-2).

## Acquisition and failure

The 512-cycle lock timeout applies at every band, not only at the terminal bands, and again after every loss of lock while the reference is present. After the first timeout the search runs once more from preset. After the second, cal_fail is set and stays set until reset (review case R2-5). The logic bench must include a warm start at a band that cannot reach the target, such as band 14 at N = 24.

## Ratio coverage

The model must check on every divide ratio that each fb period is exactly N ring cycles and that early and late are one ck2 cycle either side of fb, using the transistor dividers' own bench figures at that corner, and fail otherwise (review case R2-1).
