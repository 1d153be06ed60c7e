* noise bench test: no models, the cell is linear
.temp 27
