* Simulator tolerances for every deck of the project.
* ngspice's defaults (gmin 1e-12 S, abstol 1e-12 A) exceed the array's
* femtoampere currents. gmin is added across every junction, so it is held
* far below the smallest channel current times the junction count over the
* node voltage; this first value serves the unit cell at ff and tt.
.option gmin=1e-22 abstol=1e-24 reltol=1e-4
