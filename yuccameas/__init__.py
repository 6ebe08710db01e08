"""yuccabuck's own measurements on ngspice raw files: efficiency over whole
cycles, ripple, load-step and start-up excursions, settling time, pulse counts
and the worst of several corner results."""
