* TRIM[6:0] and HALF held low, as reset leaves them with CAL low: the trim DAC
* adds no differential current
vtrim6 trim6 0 0
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vhalf half 0 0
