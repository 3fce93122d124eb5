#include "measure/bench.h"

#include "reading_code.h"

namespace zoset::measure {

std::string reading_code() { return ZOSET_READING_CODE; }

}  // namespace zoset::measure
