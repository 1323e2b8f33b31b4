* the capacitance fixtures use no device models
