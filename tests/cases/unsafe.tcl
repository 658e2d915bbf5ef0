value site_width        0.48
exec ls
