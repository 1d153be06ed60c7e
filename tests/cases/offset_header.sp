* offset bench test: no models, the cell is behavioural
.temp 27
