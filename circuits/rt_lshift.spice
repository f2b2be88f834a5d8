* rt_lshift: not built yet
