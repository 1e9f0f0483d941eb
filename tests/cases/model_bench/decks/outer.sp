* outer deck
V1 a 0 1
.include sub/inner.spice
.include /abs/path/models.lib
.end
