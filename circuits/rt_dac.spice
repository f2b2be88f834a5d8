* rt_dac: not built yet
