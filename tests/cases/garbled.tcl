value site_width        0.48
value row_height        3.78   um
