* Time-point test run
