def pytest_configure(config):
    config.addinivalue_line("markers", "ngspice: runs ngspice on the kit's device models")
