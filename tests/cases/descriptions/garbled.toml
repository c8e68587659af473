[block
name = "magpie_frontend"
