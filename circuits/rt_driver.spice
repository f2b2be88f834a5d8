* rt_driver: not built yet
