* no models for the ideal inverter
.temp 27
