* a deck
.include top.spice
.include run_folder_file.spice
.end
