# ============================================================================
# layout_png.tcl   picture of a drawn layout for the datasheet
# ============================================================================
#
# usage: tclsh scripts/layout_png.tcl LAYOUT.gds TOPCELL PICTURE.png
#
# KLayout draws the picture in batch, with the kit's layer colours.
# Not run in CI: the picture is committed beside the datasheet.

proc fail {message} {
    global work_folder
    puts stderr "layout_png: $message"
    if {[info exists work_folder] && [file isdirectory $work_folder]} {
        file delete -force $work_folder
    }
    exit 1
}

# arguments
if {[llength $argv] != 3} {
    puts stderr "usage: tclsh scripts/layout_png.tcl LAYOUT.gds TOPCELL PICTURE.png"
    exit 2
}
lassign $argv layout_file cell_name picture_file
set layout_file [file normalize $layout_file]
set picture_file [file normalize $picture_file]

# input and tool
if {![file readable $layout_file]} {
    fail "cannot read layout $layout_file"
}
set klayout [auto_execok klayout]
if {$klayout eq ""} {
    fail "klayout not found on PATH"
}

# kit layer colours
if {[info exists env(PDK_ROOT)]} {
    set pdk_root $env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}
if {[info exists env(PDK)]} {
    set pdk $env(PDK)
} else {
    set pdk sky130A
}
set layer_file [file join $pdk_root $pdk libs.tech klayout tech $pdk.lyp]
if {![file readable $layer_file]} {
    puts stderr "layout_png: no layer colours at $layer_file, using KLayout's own"
    set layer_file ""
}

# drawing macro
# KLayout in -zz mode has no fonts for Qt's painter (drawText crashes), so the
# title is a ruler annotation, which KLayout draws with its own bitmap font.
set macro {
import pya

long_side = 1000

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("default-font-size", "3")

index = view.load_layout(layout_file, True)
cellview = view.cellview(index)
layout = cellview.layout()
cell = layout.cell(cell_name)
if cell is None:
    top_names = ", ".join(top.name for top in layout.top_cells())
    raise RuntimeError("no cell %s in %s (top cells: %s)" % (cell_name, layout_file, top_names))
view.select_cell(cell.cell_index(), index)
if layer_file:
    view.load_layer_props(layer_file, True)
view.max_hier()

box = cell.dbbox()
if box.empty():
    raise RuntimeError("cell %s is empty" % cell_name)
span = max(box.width(), box.height())
margin = 0.03 * span
title_band = 0.07 * span
frame = pya.DBox(box.left - margin, box.bottom - margin,
                 box.right + margin, box.top + margin + title_band)

# thin layouts
minimum_short = 0.25 * max(frame.width(), frame.height())
if frame.width() < minimum_short:
    frame = frame.enlarged(0.5 * (minimum_short - frame.width()), 0)
if frame.height() < minimum_short:
    frame = frame.enlarged(0, 0.5 * (minimum_short - frame.height()))

# title line
title = pya.Annotation()
title.style = pya.Annotation.StyleLine
title.outline = pya.Annotation.OutlineDiag
title.p1 = pya.DPoint(box.left, box.top + margin + 0.2 * title_band)
title.p2 = pya.DPoint(box.right, box.top + margin + 0.2 * title_band)
title.main_position = pya.Annotation.PositionP1
title.main_xalign = pya.Annotation.AlignLeft
title.fmt = "%s   %.1f x %.1f um" % (cell_name, box.width(), box.height())
view.insert_annotation(title)

if frame.width() >= frame.height():
    width = long_side
    height = int(round(long_side * frame.height() / frame.width()))
else:
    height = long_side
    width = int(round(long_side * frame.width() / frame.height()))

# Arguments after the size: default line width, oversampling 2 for smooth
# edges, default resolution, the frame, colour.
view.save_image_with_options(picture_file, width, height, 0, 2, 0, frame, False)
print("drew %s: %.1f x %.1f um on %d x %d px" % (cell_name, box.width(), box.height(), width, height))
}

# scratch folder
set work_folder [file join /tmp layout_png.[pid]]
file delete -force $work_folder
file mkdir $work_folder
set macro_file [file join $work_folder draw.py]
set channel [open $macro_file w]
puts $channel $macro
close $channel

# drawing
# -nc and -rx keep a user's KLayout settings and autorun macros out of the picture
set scratch_picture [file join $work_folder picture.png]
set started [clock milliseconds]
set status [catch {
    exec {*}$klayout -zz -nc -rx \
        -rd layout_file=$layout_file \
        -rd cell_name=$cell_name \
        -rd layer_file=$layer_file \
        -rd picture_file=$scratch_picture \
        -r $macro_file 2>@1
} output]
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
if {$status} {
    fail "klayout failed:\n$output"
}

# picture check
if {![file exists $scratch_picture] || [file size $scratch_picture] == 0} {
    fail "klayout wrote no picture:\n$output"
}
set channel [open $scratch_picture rb]
set header [read $channel 24]
close $channel
if {[string range $header 0 7] ne "\x89PNG\r\n\x1a\n"} {
    fail "klayout wrote a file that is not a PNG"
}
binary scan [string range $header 16 23] IuIu width height

# picture in place
if {[catch {
    file mkdir [file dirname $picture_file]
    file copy -force $scratch_picture $picture_file
} message]} {
    fail "cannot write $picture_file: $message"
}
file delete -force $work_folder
puts "layout_png: wrote $picture_file ($width x $height px) in [format %.1f $seconds] s"
