# controller flow: power grid straps do not fit a core above 40 % utilization

Trials of the flow with CORE_UTILIZATION of 55 and 45 % stopped in the power grid step with PDN-0185, on TopMetal1 with a core 50.9 um wide and on TopMetal2 with 52.9 um. The platform's grid needs 40 um of strap groups after an offset of 13.6 um, so the core must be about 54 um wide. At 40 % the flow routed with no violation, and the controller's energy moved by less than 0.001 pJ a cycle against 30 %, because the wires are short either way. flow/config.mk keeps 30 %, which leaves room for the RTL to grow.
