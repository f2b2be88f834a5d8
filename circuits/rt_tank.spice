* rt_tank: not built yet
