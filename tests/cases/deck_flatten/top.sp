top: a deck whose includes sit in other folders
.include sub/inner.spice
rtop a 0 1
.end
