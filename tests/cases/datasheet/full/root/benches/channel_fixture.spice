* load
Cload out 0 5p
