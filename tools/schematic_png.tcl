#!/usr/bin/env tclsh
# Schematic pictures for the datasheet

namespace eval schematic_png {
    # Pictures: name, schematic, region kept (x1 y1 x2 y2, or empty for the
    # whole sheet), width in pixels
    variable pictures {
        {copier_cell copier_cell {} 1100}
        {sc_core_amplifier sc_core {-100 -720 2300 480} 2000}
    }

    # Trim the white margin that xschem leaves around the drawing
    variable trim {
import sys
from PIL import Image, ImageChops, PngImagePlugin
image = Image.open(sys.argv[1]).convert("RGB")
box = ImageChops.difference(image, Image.new("RGB", image.size, "white")).getbbox()
if box is None:
    sys.exit("empty picture: " + sys.argv[1])
pad = 12
box = (max(box[0] - pad, 0), max(box[1] - pad, 0), min(box[2] + pad, image.width), min(box[3] + pad, image.height))
info = PngImagePlugin.PngInfo()
info.add_text("Description", "Drawn from " + sys.argv[3] + " by tools/schematic_png.tcl (make schematic-png)")
image.crop(box).convert("P", palette=Image.ADAPTIVE, colors=64).save(sys.argv[2], optimize=True, pnginfo=info)
}
}

proc schematic_png::fail {message} {
    return -code error "schematic_png: $message"
}

proc schematic_png::read_sheet {path} {
    if {![file isfile $path]} {
        fail "no schematic $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Split a schematic into its elements (an element may span lines)
proc schematic_png::elements {text} {
    set result {}
    set element ""
    foreach line [split $text \n] {
        if {$element eq ""} {
            set element $line
        } else {
            append element \n $line
        }
        if {[info complete $element]} {
            if {[string trim $element] ne ""} {
                lappend result $element
            }
            set element ""
        }
    }
    if {$element ne ""} {
        fail "unbalanced braces near: [string range $element 0 40]"
    }
    return $result
}

# Keep the header and the elements whose anchor lies inside the region
proc schematic_png::crop {text region} {
    lassign $region x1 y1 x2 y2
    set kept {}
    foreach element [elements $text] {
        switch -- [string index $element 0] {
            C - T - L - B { lassign [lrange $element 2 3] x y }
            N { lassign [lrange $element 1 2] x y }
            default { lappend kept $element; continue }
        }
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            fail "no coordinates in: [string range $element 0 40]"
        }
        if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
            lappend kept $element
        }
    }
    if {[llength [lsearch -all -regexp $kept {^C }]] == 0} {
        fail "no instance inside the region $region"
    }
    return [join $kept \n]
}

proc schematic_png::main {outdir workdir} {
    variable pictures
    variable trim

    # Check the tools and the kit
    foreach tool {xschem rsvg-convert /usr/bin/python3} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on the PATH"
        }
    }
    foreach name {PDK_ROOT KIT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set"
        }
    }
    set here [file normalize [file join [file dirname [info script]] .. xschem]]
    file mkdir $outdir $workdir
    set workdir [file normalize $workdir]

    # xschem needs a ~/.xschem folder in batch mode
    if {[info exists ::env(HOME)]} {
        file mkdir [file join $::env(HOME) .xschem]
    }

    foreach picture $pictures {
        lassign $picture name cell region width
        set source [file join $here $cell.sch]
        puts "schematic_png: $name from xschem/$cell.sch"

        # Write the cropped copy
        set text [read_sheet $source]
        set sheet $source
        if {$region ne ""} {
            set sheet [file join $workdir $name.sch]
            set channel [open $sheet w]
            puts $channel [crop $text $region]
            close $channel
        }

        # Plot it on a light background
        set svg [file join $workdir $name.svg]
        file delete -force $svg
        catch {
            exec xschem -n -s -q -x --rcfile [file join $here xschemrc] \
                --tcl "set undo_type memory; set dark_colorscheme 0" \
                --svg --plotfile $svg $sheet 2>@1
        } log
        if {![file isfile $svg] || [file size $svg] == 0} {
            fail "xschem wrote no picture of $name:\n$log"
        }

        # Convert and trim it
        set full [file join $workdir $name.png]
        set png [file join $outdir $name.png]
        if {[catch {exec rsvg-convert -b white -w $width -o $full $svg} message]} {
            fail "rsvg-convert failed on $name: $message"
        }
        if {[catch {exec /usr/bin/python3 -c $trim $full $png xschem/$cell.sch} message]} {
            fail "trimming $name failed: $message"
        }
        puts "schematic_png: $png ([expr {[file size $png] / 1024}] kB)"
    }
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tools/schematic_png.tcl OUTPUT_DIR WORK_DIR"
        exit 1
    }
    if {[catch {schematic_png::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
