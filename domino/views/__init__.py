"""views: the library's views from the drawn and characterised cells: LEF, the Liberty characterisation and
writer, the Verilog models, the datasheets, their jinja2 templates, and the views stage."""
