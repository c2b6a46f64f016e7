* cells of the stability bench, schematics only
