# Raw-file reading and bench measurements
