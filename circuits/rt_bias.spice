* rt_bias: not built yet
