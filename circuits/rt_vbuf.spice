* rt_vbuf: not built yet
