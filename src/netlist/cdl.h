#pragma once

#include <string>

// CDL to SPICE conversion of one cell for `zoset netlist` (Netlists, in the design notes)
namespace zoset::netlist {

// Diffusion rule constants in um, from the kit's rules (Netlists, section Diffusion rule)
constexpr double kEndLength = 0.265;    // licon.11 + licon.1 + licon.5a, the CDL's sa and sb
constexpr double kSharedLength = 0.28;  // licon.11 + licon.1 + licon.11, the CDL's sd

// Per finger and terminal: mean of a strip end and half a shared contact
constexpr double diffusion_area(double w) { return w * (kEndLength + kSharedLength / 2) / 2; }
constexpr double diffusion_perimeter(double w) {
    return (2 * (w + kEndLength) + (w + kSharedLength)) / 2;
}

// Reads cell's .SUBCKT from the CDL file and returns it as SPICE text for the kit's
// libs.tech/combined models (.option scale=1.0u). Throws zoset::Error with file and line.
std::string convert_cdl(const std::string& cdl_path, const std::string& cell);

}  // namespace zoset::netlist
