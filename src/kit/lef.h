#pragma once

#include <string>

namespace zoset::kit {

// Kit LEF of one library; throws when $PDK_ROOT, the library or the file is missing
std::string kit_lef_path(const std::string& library);

// SIZE width BY height of MACRO cell, in um2
double lef_cell_area(const std::string& lef_path, const std::string& cell);

}  // namespace zoset::kit
