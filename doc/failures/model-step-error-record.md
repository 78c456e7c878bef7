# model: the step bench recorded the wrong cycles

tb_bandwidth (model view, N = 16, band 4, icp 3, made-up tt parameters) first showed the phase step one cycle late and fitted g = 1.14. A step of 156 ps in tb_step then printed an error of 4999 ps for the skipped cycle.

The bench waited for the injection counter in the same time step in which another block recorded the error, and it woke first, so it counted one injection short. The error of a skipped injection was also taken against the last reference edge, while the edge it belongs to comes after the window has closed.

The record now raises its own event once an error is stored, and the benches wait on that. Each error is taken against the nearest reference edge of the reference's own schedule, so a skipped cycle reads -157 ps.
