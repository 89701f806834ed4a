"""Layout generator: rules, .mag writer, devices, row template, Magic batch driver."""
