# Layer definitions with a broken line
activ_drw = get_polygons(1, 0)
gatpoly_drw = get_polygons(5 0)
