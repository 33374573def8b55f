# Waveform files

ngspice 45 writes wrdata with wr_singlescale and wr_vecnames as one header line of vector names, the scale first, followed by one row a time point. Every field starts with a space and carries a trailing space, and current vectors keep their names as given, for example i(v1). Without wr_singlescale the scale is repeated before every vector, which the reader refuses as a column count that does not match the header. A source that delivers power reports a negative current, which tests/cases/measure_wrdata_rc.txt shows against its resistor drop.
