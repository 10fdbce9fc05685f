"""Loop model of the haavi-fabric PLL: the plant per reference period, the linear loop, its noise and its drift."""
