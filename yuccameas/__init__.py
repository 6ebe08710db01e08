"""yuccabuck's own measurements on ngspice raw files: efficiency over whole
cycles, settling time, pulse counts and the worst of several corner results."""
